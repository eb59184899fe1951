// Encoder self-checking bench

`timescale 1ns / 1ps

module encoder_tb;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       cap = 1'b0;
    logic [6:0] q = 7'bxxxxxxx;
    logic [2:0] d;

    int failures = 0;
    int unknown_outputs = 0;
    int checked = 0;

    encoder dut (.clk(clk), .rst_n(rst_n), .cap(cap), .q(q), .d(d));

    always #125 clk = ~clk;

    // reference: median of three neighbours, then the signed count of ones minus four
    function automatic logic [2:0] reference(input logic [6:0] word);
        int ones = 0;
        int left, right, here, votes;
        for (int j = 0; j < 7; j++) begin
            left  = (j == 0) ? 1 : word[j - 1];
            right = (j == 6) ? 0 : word[j + 1];
            here  = word[j];
            votes = left + here + right;
            if (votes >= 2) ones++;
        end
        return 3'(ones - 4);
    endfunction

    // present one word with cap high for a clock period
    task automatic load(input logic [6:0] word);
        q = word;
        cap = 1'b1;
        @(negedge clk);
        cap = 1'b0;
    endtask

    task automatic check(input logic [2:0] expected, input string what);
        checked++;
        if ($isunknown(d)) begin
            unknown_outputs++;
            $display("encoder_tb: %s: output unknown (%b)", what, d);
        end else if (d !== expected) begin
            failures++;
            $display("encoder_tb: %s: got %b, expected %b", what, d, expected);
        end
    endtask

    initial begin
        // reset with unknown inputs: the output must be known at once
        #1 rst_n = 1'b0;
        #10;
        check(3'b000, "reset");
        @(negedge clk);
        check(3'b000, "reset held across a clock edge");
        rst_n = 1'b1;

        // every input word
        for (int word = 0; word < 128; word++) begin
            @(negedge clk);
            load(word[6:0]);
            check(reference(word[6:0]), $sformatf("q=%b", word[6:0]));
        end

        // named counts: no ones, four and seven
        @(negedge clk);
        load(7'b1111111);
        check(3'b011, "seven ones give +3");
        q = 7'b0000000;
        @(negedge clk);
        check(3'b011, "held while cap is low");
        load(7'b0000000);
        check(3'b100, "no ones give -4");
        load(7'b0001111);
        check(3'b000, "four ones give 0");

        // reset in operation
        rst_n = 1'b0;
        #10;
        check(3'b000, "reset in operation");

        $display("encoder_tb: %0d checks", checked);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
