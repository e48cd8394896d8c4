`timescale 1ns / 1ps

module logic_tb;
    localparam real HALF = 10.0;
    localparam int RANDOM_FRAMES = 600;

    logic       rst_n = 1'b1;
    logic       sclk = 1'b0;
    logic       sen_n = 1'b1;
    logic       sdi = 1'b0;
    wire        sdo;
    wire        pd;
    wire  [3:0] bias;
    wire  [2:0] tank;

    geltrimlna_trim dut (
        .rst_n(rst_n), .sclk(sclk), .sen_n(sen_n), .sdi(sdi),
        .sdo(sdo), .pd(pd), .bias(bias), .tank(tank)
    );

    int lengths[10] = '{8, 8, 8, 8, 7, 9, 0, 1, 15, 16};
    int seed = 1;
    int failures = 0;
    int checks = 0;

    // reference model: the applied codes and the frame that reads them back
    int model_pd;
    int model_bias;
    int model_tank;
    logic [7:0] model_frame;    // bit 0 is sent first

    function automatic int pick(int limit);
        int value;
        value = $random(seed);
        if (value < 0) value = -value;
        return value % limit;
    endfunction

    task automatic expect_value(input string what, input integer got, input integer want);
        checks++;
        if (got !== want) begin
            failures++;
            if (failures <= 20) $display("FAIL %s: got %0d, expected %0d at %0t", what, got, want, $realtime);
        end
    endtask

    task automatic expect_outputs(input string what);
        expect_value({what, " pd"}, pd, model_pd);
        expect_value({what, " bias"}, bias, model_bias);
        expect_value({what, " tank"}, tank, model_tank);
    endtask

    // pd first, then bias and tank most significant bit first
    task automatic model_apply(input logic [31:0] bits);
        model_pd = bits[0];
        model_bias = {bits[1], bits[2], bits[3], bits[4]};
        model_tank = {bits[5], bits[6], bits[7]};
        model_frame = bits[7:0];
    endtask

    task automatic model_reset();
        model_pd = 1;
        model_bias = 8;
        model_tank = 4;
        model_frame = 8'b0010_0011;
    endtask

    // SPI mode 0: sdi changes while sclk is low and both sides sample at rising sclk
    task automatic send(input logic [31:0] bits, input int length, output logic [31:0] heard);
        heard = '0;
        sen_n = 1'b0;
        sdi = bits[0];
        #(HALF);
        for (int index = 0; index < length; index++) begin
            heard[index] = sdo;
            sclk = 1'b1;
            #(HALF);
            sclk = 1'b0;
            #(HALF / 4);
            sdi = (index + 1 < length) ? bits[index + 1] : pick(2);
            #(HALF * 3 / 4);
        end
        #(HALF / 4);
        sen_n = 1'b1;
        #(HALF);
    endtask

    task automatic frame(input string what, input logic [31:0] bits, input int length);
        logic [31:0] heard;
        logic [7:0] previous;
        previous = model_frame;
        send(bits, length, heard);
        for (int index = 0; index < length && index < 8; index++) begin
            expect_value($sformatf("%s sdo bit %0d", what, index), heard[index], previous[index]);
        end
        if (length == 8) model_apply(bits);
        expect_outputs(what);
    endtask

    // sclk and sdi toggling for another device while sen_n is high
    task automatic traffic(input int edges);
        for (int index = 0; index < edges; index++) begin
            sdi = pick(2);
            #(HALF);
            sclk = ~sclk;
        end
        sclk = 1'b0;
        #(HALF);
        expect_outputs("after traffic with sen_n high");
    endtask

    task automatic reset_pulse();
        rst_n = 1'b0;
        #(HALF / 4);
        model_reset();
        expect_outputs("during reset");
        #(HALF);
        rst_n = 1'b1;
        #(HALF);
        expect_outputs("after reset");
    endtask

    // a frame of 8 bits cut after some of them; the rest is sent after the reset
    task automatic cut_frame(input int kept, input bit resume);
        logic [31:0] bits;
        bits = $random(seed);
        sen_n = 1'b0;
        sdi = bits[0];
        #(HALF);
        for (int index = 0; index < 8; index++) begin
            if (index == kept) begin
                #(HALF / 2);
                rst_n = 1'b0;
                #(1);
                model_reset();
                expect_outputs($sformatf("reset after %0d bits", kept));
                #(HALF);
                rst_n = 1'b1;
                if (!resume) break;
            end
            sclk = 1'b1;
            #(HALF);
            sclk = 1'b0;
            #(HALF / 4);
            sdi = (index < 7) ? bits[index + 1] : 1'b0;
            #(HALF * 3 / 4);
        end
        #(HALF / 4);
        sen_n = 1'b1;
        #(HALF);
        expect_outputs($sformatf("frame cut after %0d bits", kept));
    endtask

    // frames written by trim::frame, checked against the codes on their lines
    task automatic tcl_frames(input string path);
        int handle;
        int fields;
        int bias_code;
        int tank_code;
        int pd_code;
        int lines;
        bit seen[256];
        int covered;
        string line;
        string text;
        logic [31:0] bits;
        logic [31:0] heard;
        logic [7:0] previous;

        handle = $fopen(path, "r");
        if (handle == 0) begin
            $display("ERROR can't open the frames file '%s'", path);
            $fatal(1);
        end
        lines = 0;
        while ($fgets(line, handle) > 0) begin
            lines++;
            if (line.len() == 0 || line[0] == "#" || line == "\n") continue;
            fields = $sscanf(line, "%d %d %d %s", bias_code, tank_code, pd_code, text);
            if (fields != 4 || text.len() != 8 || bias_code < 0 || bias_code > 15
                    || tank_code < 0 || tank_code > 7 || pd_code < 0 || pd_code > 1) begin
                $display("ERROR %s line %0d is garbled: %s", path, lines, line);
                $fatal(1);
            end
            bits = '0;
            for (int index = 0; index < 8; index++) begin
                if (text[index] == "1") bits[index] = 1'b1;
                else if (text[index] != "0") begin
                    $display("ERROR %s line %0d has a frame that is not binary: %s", path, lines, text);
                    $fatal(1);
                end
            end

            previous = model_frame;
            send(bits, 8, heard);
            for (int index = 0; index < 8; index++) begin
                expect_value($sformatf("read back previous frame %s, bit %0d", text, index), heard[index], previous[index]);
            end
            checks++;
            if (pd !== pd_code[0] || bias !== bias_code[3:0] || tank !== tank_code[2:0]) begin
                failures++;
                if (failures <= 20) $display("FAIL frame %s from trim::frame: pd %b bias %0d tank %0d, expected pd %0d bias %0d tank %0d",
                    text, pd, bias, tank, pd_code, bias_code, tank_code);
            end
            model_pd = pd_code;
            model_bias = bias_code;
            model_tank = tank_code;
            model_frame = bits[7:0];
            seen[pd_code * 128 + bias_code * 8 + tank_code] = 1;
        end
        $fclose(handle);
        covered = 0;
        foreach (seen[index]) covered += seen[index];
        if (covered != 256) begin
            $display("ERROR %s holds %0d of the 256 code sets", path, covered);
            $fatal(1);
        end
    endtask

    initial begin
        string path;
        int length;

        $timeformat(-9, 1, " ns", 0);
        if (!$value$plusargs("frames=%s", path)) begin
            $display("ERROR no +frames=PATH");
            $fatal(1);
        end
        void'($value$plusargs("seed=%d", seed));

        #(HALF);
        reset_pulse();

        frame("first frame after reset", 32'b0110_1101, 8);
        frame("7-bit frame", 32'b101_0010, 7);
        frame("9-bit frame", 32'b1_1001_0110, 9);
        frame("empty frame", 32'b0, 0);
        frame("frame after the short and long ones", 32'b1001_1010, 8);
        traffic(17);

        for (int kept = 0; kept < 8; kept++) begin
            cut_frame(kept, 1'b1);
            frame("frame after a cut one", 32'b0101_0110, 8);
            cut_frame(kept, 1'b0);
            frame("frame after a cut one", 32'b1110_0001, 8);
        end

        tcl_frames(path);

        for (int index = 0; index < RANDOM_FRAMES; index++) begin
            length = lengths[pick(10)];
            frame($sformatf("random frame %0d of %0d bits", index, length), $random(seed), length);
            case (pick(8))
                0: reset_pulse();
                1: traffic(1 + pick(9));
                default: #(pick(3) * HALF);
            endcase
        end

        $display("logic bench: %0d checks", checks);
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
