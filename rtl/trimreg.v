// ADRO ring-VCO tile: serial trim register (bit map: docs/trim_register.md).
//
// SPI-like, 8-bit frame, MSB first:
//   sen=1 : every rising sclk shifts sdi into sr[0] (sr[7] leaves towards sdo).
//   sen 1->0 (falling edge) : the shadow register loads sr; only the shadow drives the
//           analog block, so trim and mux select do not move while a frame is shifted.
//   sen=0 : a rising sclk copies the shadow into sr (readback: then shift it out with sen=1).
//   sdo   : sr[7] re-timed on the falling sclk edge, so a daisy-chained receiver that
//           samples on the rising edge sees a stable bit.
//   rst_n : asynchronous, active low; shift, shadow and sdo go to the reset frame.
// Reset frame 8'hC7: buffer and divide-by-4 on, mux off, trim code 7 (centring code at tt),
// so a part oscillates and drives its output pad without ever being programmed.
`timescale 1ns/10ps
`default_nettype none
module trimreg #(
    parameter [7:0] RESET_FRAME = 8'hC7
) (
    input  wire       rst_n,
    input  wire       sclk,
    input  wire       sen,
    input  wire       sdi,
    output wire       sdo,
    output wire [3:0] trim,      // trim DAC switch gates b3..b0, 1 = leg on (cells.trimdac)
    output wire [1:0] mux_sel,   // analog test mux: 0 off, 1 Vtune, 2 trim DAC output, 3 bias
    output wire       div4_en,   // divide-by-4 enable, 1 = on
    output wire       buf_en     // 50-ohm output buffer enable, 1 = on
);
    reg [7:0] sr;
    reg [7:0] shadow;
    reg       sdo_q;

    always @(posedge sclk or negedge rst_n)
        if (!rst_n)   sr <= RESET_FRAME;
        else if (sen) sr <= {sr[6:0], sdi};
        else          sr <= shadow;

    always @(negedge sen or negedge rst_n)
        if (!rst_n) shadow <= RESET_FRAME;
        else        shadow <= sr;

    always @(negedge sclk or negedge rst_n)
        if (!rst_n) sdo_q <= RESET_FRAME[7];
        else        sdo_q <= sr[7];

    assign sdo     = sdo_q;
    assign buf_en  = shadow[7];
    assign div4_en = shadow[6];
    assign mux_sel = shadow[5:4];
    assign trim    = shadow[3:0];
endmodule
`default_nettype wire
