// tgc_seq: steps the TGC gain code 0..7 during an echo, one step every n_step clocks

`timescale 1ns / 1ps

module tgc_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       fire,
    input  logic [7:0] n_step,
    output logic [2:0] code
);

    // fire synchroniser and rising-edge detect
    // fire has no timing relation to clk, so two flops come before the edge detect.
    logic [2:0] fire_sync;
    logic       start;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) fire_sync <= 3'b000;
        else        fire_sync <= {fire_sync[1:0], fire};
    end

    assign start = fire_sync[1] & ~fire_sync[2];

    // step counter; n_step = 0 gives 256 clocks a step
    logic [7:0] step_len;
    logic [7:0] count;
    logic       running;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step_len <= 8'd0;
            count    <= 8'd0;
            running  <= 1'b0;
            code     <= 3'd0;
        end else if (start) begin
            step_len <= n_step;
            count    <= 8'd0;
            running  <= 1'b1;
            code     <= 3'd0;
        end else if (running) begin
            if (count == step_len - 8'd1) begin
                count   <= 8'd0;
                code    <= code + 3'd1;
                running <= (code != 3'd6);
            end else begin
                count <= count + 8'd1;
            end
        end
    end

endmodule
