module geltrimlna_trim (
    input  logic       rst_n,
    input  logic       sclk,
    input  logic       sen_n,
    input  logic       sdi,
    output logic       sdo,
    output logic       pd,
    output logic [3:0] bias,
    output logic [2:0] tank
);
    localparam logic [7:0] RESET_WORD = 8'b1_1000_100;

    logic       open_toggle;
    logic       close_toggle;
    logic       start_toggle;
    logic       rise_copy;
    logic       fall_copy;
    logic       frame_open;
    logic [7:0] shift;
    logic [3:0] count;
    logic       late_bit;
    logic [7:0] word;

    assign {pd, bias, tank} = word;

    // sen_n only clocks registers, so the sclk side learns of a frame from
    // toggles. A frame open at reset stays shut until sen_n falls again, so
    // what is left of it is discarded. start_toggle flips only once the sclk
    // side has seen the last start, so that a frame without clocks is not lost.
    always_ff @(negedge sen_n or negedge rst_n) begin
        if (!rst_n) begin
            open_toggle <= 1'b0;
            start_toggle <= 1'b0;
        end else begin
            open_toggle <= ~open_toggle;
            if (rise_copy == start_toggle) begin
                start_toggle <= ~start_toggle;
            end
        end
    end

    assign frame_open = open_toggle != close_toggle;

    // The shift register has no reset, so that it maps onto the kit's enable
    // flop. It reaches the outputs only after 8 fresh bits.
    always_ff @(posedge sclk) begin
        if (frame_open) begin
            shift <= {shift[6:0], sdi};
        end
    end

    // bits of this frame, held at 9 once past 8
    always_ff @(posedge sclk or negedge rst_n) begin
        if (!rst_n) begin
            count <= '0;
            rise_copy <= 1'b0;
        end else if (frame_open) begin
            if (rise_copy != start_toggle) begin
                count <= 4'd1;
                rise_copy <= start_toggle;
            end else if (count[3]) begin
                count <= 4'd9;
            end else begin
                count <= count + 4'd1;
            end
        end
    end

    // apply at rising sen_n, after exactly 8 bits of this frame
    always_ff @(posedge sen_n or negedge rst_n) begin
        if (!rst_n) begin
            word <= RESET_WORD;
            close_toggle <= 1'b0;
        end else begin
            close_toggle <= open_toggle;
            if (frame_open && rise_copy == start_toggle && count[3] && !count[0]) begin
                word <= shift;
            end
        end
    end

    // SPI mode 0: pd is on sdo from the falling sen_n, every further bit is
    // launched at falling sclk, and the host samples sdo at rising sclk
    always_ff @(negedge sclk or negedge rst_n) begin
        if (!rst_n) begin
            fall_copy <= 1'b0;
            late_bit <= RESET_WORD[7];
        end else if (frame_open) begin
            fall_copy <= start_toggle;
            late_bit <= word[~count[2:0]];
        end
    end

    assign sdo = (fall_copy != start_toggle) ? word[7] : late_bit;
endmodule
