`timescale 1ns / 1ps

module reset_tb;
    localparam real HALF = 10.0;

    logic       rst_n;
    logic       sclk;
    logic       sen_n;
    logic       sdi;
    wire        sdo;
    wire        pd;
    wire  [3:0] bias;
    wire  [2:0] tank;

    geltrimlna_trim dut (
        .rst_n(rst_n), .sclk(sclk), .sen_n(sen_n), .sdi(sdi),
        .sdo(sdo), .pd(pd), .bias(bias), .tank(tank)
    );

    int unknowns = 0;
    int samples = 0;

    // every output bit that is X or Z counts once per sample
    task automatic sample(input string when);
        logic [8:0] outputs;
        int found;
        outputs = {sdo, pd, bias, tank};
        found = 0;
        for (int index = 0; index < 9; index++) begin
            if ($isunknown(outputs[index])) found++;
        end
        samples++;
        unknowns += found;
        if (found) $display("UNKNOWN %0d output bits %s: sdo %b pd %b bias %b tank %b", found, when, sdo, pd, bias, tank);
    endtask

    task automatic clock(input int edges);
        for (int index = 0; index < edges; index++) begin
            #(HALF);
            sclk = 1'b1;
            #(HALF);
            sclk = 1'b0;
        end
    endtask

    initial begin
        // power-up: every register unknown and the host not driving yet
        {rst_n, sclk, sen_n, sdi} = 4'bxxxx;
        #(HALF);
        rst_n = 1'b0;
        #(1);
        sample("at reset with the inputs unknown");
        sclk = 1'b0;
        sen_n = 1'b1;
        sdi = 1'b0;
        #(HALF);
        sample("in reset with the inputs idle");
        rst_n = 1'b1;
        #(HALF);
        sample("after reset");
        clock(3);
        sample("after sclk with sen_n high");

        // reset in the middle of a frame, released with sen_n still low
        sen_n = 1'b0;
        sdi = 1'b1;
        clock(3);
        rst_n = 1'b0;
        #(1);
        sample("at reset inside a frame");
        #(HALF);
        rst_n = 1'b1;
        #(HALF);
        sample("after reset inside a frame");
        clock(5);
        sample("clocked after reset inside a frame");
        #(HALF);
        sen_n = 1'b1;
        #(HALF);
        sample("after the cut frame");

        // reset with sclk high and sdi unknown
        sen_n = 1'b0;
        sdi = 1'bx;
        #(HALF);
        sclk = 1'b1;
        rst_n = 1'b0;
        #(1);
        sample("at reset with sclk high");
        sclk = 1'b0;
        #(HALF);
        sen_n = 1'b1;
        rst_n = 1'b1;
        #(HALF);
        sample("after reset with sclk high");

        $display("reset test: %0d samples of 9 output bits", samples);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end
endmodule
