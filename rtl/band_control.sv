// Band controller for the channel filter. Each band pin passes a two-flop
// synchroniser, and a code is accepted only when two successive synchronised
// samples agree, which keeps a code caught half-way through a pin change
// (01 -> 10 seen as 11) away from the slices. The accepted code is decoded into
// the slice enables in one register, so every enable moves on the same clock edge,
// 3 to 4 clock periods after the pins. Reset loads the band 0 enables (3'b010).
// The trim string's tap is the trim code plus a fixed offset of the band that the
// enables select, held at code 31: the lead resistors with C_LP raise f0 with the
// square of the band's frequency, and only one band runs at a time, so one code
// serves every band. The tap moves with the enables and follows the static trim
// pins without a clock.

module band_control (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [1:0] band,
    input  logic [4:0] trim,
    output logic [2:0] en,
    output logic [4:0] tap
);

    // Slice enables, weights 4, 2 and 1 units
    localparam logic [2:0] EnableBand0 = 3'b010;  // 2 units, 4 MHz
    localparam logic [2:0] EnableBand1 = 3'b011;  // 3 units, 6 MHz
    localparam logic [2:0] EnableBand2 = 3'b100;  // 4 units, 8 MHz
    localparam logic [2:0] EnableBand3 = 3'b110;  // 6 units, 12 MHz

    logic [1:0] band_meta;
    logic [1:0] band_sync;
    logic [1:0] band_last;
    logic [2:0] en_next;
    logic [4:0] tap_offset;
    logic [5:0] tap_sum;

    // Tap offset of each band, in codes of 2.1 % of gm (design notes, band offsets of the tap)
    localparam logic [4:0] TapOffsetBand0 = 5'd0;
    localparam logic [4:0] TapOffsetBand1 = 5'd1;
    localparam logic [4:0] TapOffsetBand2 = 5'd1;
    localparam logic [4:0] TapOffsetBand3 = 5'd2;

    // Pin synchroniser
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            band_meta <= 2'b00;
            band_sync <= 2'b00;
        end else begin
            band_meta <= band;
            band_sync <= band_meta;
        end
    end

    // Previous synchronised sample
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            band_last <= 2'b00;
        else
            band_last <= band_sync;
    end

    // Band decode
    always_comb begin
        case (band_sync)
            2'd0:    en_next = EnableBand0;
            2'd1:    en_next = EnableBand1;
            2'd2:    en_next = EnableBand2;
            default: en_next = EnableBand3;
        endcase
    end

    // Enable register, loaded only on a stable code
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            en <= EnableBand0;
        else if (band_sync == band_last)
            en <= en_next;
    end

    // Trim tap: code plus the running band's offset, held at the string's last tap
    always_comb begin
        case (en)
            EnableBand1: tap_offset = TapOffsetBand1;
            EnableBand2: tap_offset = TapOffsetBand2;
            EnableBand3: tap_offset = TapOffsetBand3;
            default:     tap_offset = TapOffsetBand0;
        endcase
        tap_sum = {1'b0, trim} + {1'b0, tap_offset};
        tap = tap_sum[5] ? 5'd31 : tap_sum[4:0];
    end

endmodule
