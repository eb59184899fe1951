// Thermometer encoder

`timescale 1ns / 1ps

module encoder (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cap,
    input  logic [6:0] q,
    output logic [2:0] d
);

    // bubble correction: majority of each output and its neighbours,
    // with a one assumed below q[0] and a zero above q[6]
    logic [8:0] padded;
    logic [6:0] corrected;

    assign padded = {1'b0, q, 1'b1};

    always_comb begin
        for (int j = 0; j < 7; j++) begin
            corrected[j] = (padded[j] & padded[j + 1]) | (padded[j + 1] & padded[j + 2])
                         | (padded[j] & padded[j + 2]);
        end
    end

    // ones count, top bit inverted for two's complement
    logic [2:0] ones;

    always_comb begin
        ones = 3'd0;
        for (int j = 0; j < 7; j++) begin
            ones = ones + {2'b00, corrected[j]};
        end
    end

    // output register, loaded at the clock edge that ends S3
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            d <= 3'b000;
        end else if (cap) begin
            d <= {~ones[2], ones[1:0]};
        end
    end

endmodule
