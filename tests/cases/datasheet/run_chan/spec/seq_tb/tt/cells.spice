* The cells of bench seq_tb
