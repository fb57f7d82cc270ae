// tgc_seq_tb: directed and random checks of tgc_seq against a cycle model

`timescale 1ns / 1ps

module tgc_seq_tb;

    localparam real PERIOD = 25.0;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       fire;
    logic [7:0] n_step;
    logic [2:0] code;

    int failures = 0;
    int unknown_outputs = 0;
    int checks = 0;

    tgc_seq dut (.clk(clk), .rst_n(rst_n), .fire(fire), .n_step(n_step), .code(code));

    always #(PERIOD / 2) clk = ~clk;

    // cycle model: fire seen through two flops, a sweep starts on its rising edge
    logic [2:0] model_sync;
    logic [2:0] model_code;
    int         model_count;
    int         model_length;
    bit         model_running;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            model_sync    <= 3'b000;
            model_code    <= 3'd0;
            model_count   <= 0;
            model_length  <= 256;
            model_running <= 1'b0;
        end else begin
            model_sync <= {model_sync[1:0], fire};
            if (model_sync[1] && !model_sync[2]) begin
                model_code    <= 3'd0;
                model_count   <= 0;
                model_length  <= (n_step == 8'd0) ? 256 : int'(n_step);
                model_running <= 1'b1;
            end else if (model_running) begin
                if (model_count == model_length - 1) begin
                    model_count <= 0;
                    model_code  <= model_code + 3'd1;
                    if (model_code == 3'd6) model_running <= 1'b0;
                end else begin
                    model_count <= model_count + 1;
                end
            end
        end
    end

    // every output checked just before each rising edge, and while reset is held
    always @(negedge clk) begin
        checks++;
        if ($isunknown(code)) begin
            unknown_outputs++;
            if (unknown_outputs <= 5) $display("unknown code at %0t", $time);
        end else if (code !== model_code) begin
            failures++;
            if (failures <= 10) $display("code %0d, expected %0d at %0t", code, model_code, $time);
        end
    end

    task automatic expect_code(input logic [2:0] value, input string what);
        if (code !== value) begin
            failures++;
            $display("%s: code %0d, expected %0d at %0t", what, code, value, $time);
        end
    endtask

    task automatic cycles(input int count);
        repeat (count) @(posedge clk);
    endtask

    // fire rises just after a falling edge: the sweep starts on the third rising edge
    task automatic fire_pulse(input int high_cycles);
        @(negedge clk);
        #1 fire = 1'b1;
        repeat (high_cycles) @(negedge clk);
        #1 fire = 1'b0;
    endtask

    task automatic sweep_timing(input logic [7:0] steps);
        int length;
        length = (steps == 8'd0) ? 256 : int'(steps);
        n_step = steps;
        fork
            fire_pulse(2);
        join_none
        @(negedge clk);
        cycles(3);
        #1 expect_code(3'd0, "sweep start");
        for (int k = 1; k <= 7; k++) begin
            cycles(length - 1);
            #1 expect_code(3'(k - 1), "before step");
            cycles(1);
            #1 expect_code(3'(k), "after step");
        end
        cycles(3 * length);
        #1 expect_code(3'd7, "hold");
    endtask

    initial begin
        rst_n  = 1'b1;
        fire   = 1'b0;
        n_step = 8'd4;

        // reset from an unknown state
        #3 rst_n = 1'b0;
        #1 if ($isunknown(code)) begin
            unknown_outputs++;
            $display("code unknown during reset");
        end
        cycles(3);
        #2 rst_n = 1'b1;
        cycles(2);
        expect_code(3'd0, "after reset");

        // step timing at 1, 4 and 256 (n_step = 0) clocks a step
        sweep_timing(8'd1);
        sweep_timing(8'd4);
        sweep_timing(8'd0);
        sweep_timing(8'd60);

        // a pulse held through the whole sweep starts it once
        n_step = 8'd3;
        fire_pulse(200);
        #1 expect_code(3'd7, "long pulse");

        // a new fire during a sweep restarts it
        fire_pulse(2);
        cycles(10);
        fire_pulse(2);
        cycles(1);
        #1 expect_code(3'd0, "restart");
        cycles(40);

        // reset in the middle of a sweep
        fire_pulse(2);
        cycles(9);
        #3 rst_n = 1'b0;
        #1 expect_code(3'd0, "reset mid-sweep");
        cycles(2);
        #2 rst_n = 1'b1;
        cycles(30);
        #1 expect_code(3'd0, "no sweep without fire");

        // fire at random phases against the clock, with random widths and step lengths
        for (int trial = 0; trial < 200; trial++) begin
            n_step = 8'($urandom_range(0, 6));
            #($urandom_range(0, 2500) / 100.0) fire = 1'b1;
            #(PERIOD * $urandom_range(2, 40) + $urandom_range(0, 2500) / 100.0) fire = 1'b0;
            cycles($urandom_range(2, 60));
        end

        cycles(4);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
