localparam integer WIDTH = 4;
