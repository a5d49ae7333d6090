// Self-checking test bench of trimreg (RTL and gate-level netlist alike).
// Proves shift-in, latch on the falling sen edge, no output change while shifting,
// sdo stream (daisy chain), readback, over-long frames and asynchronous reset.
// Last line: "TB RESULT: PASS <n> checks" or "TB RESULT: FAIL <e> of <n> checks".
`timescale 1ns/10ps
`default_nettype none
module tb_trimreg;
    localparam [7:0] RST = 8'hC7;      // reset frame (docs/trim_register.md)
    localparam T = 100;                 // sclk period, ns (10 MHz)

    reg rst_n = 1'b0, sclk = 1'b0, sen = 1'b0, sdi = 1'b0;
    wire sdo, div4_en, buf_en;
    wire [3:0] trim;
    wire [1:0] mux_sel;

    trimreg dut (.rst_n(rst_n), .sclk(sclk), .sen(sen), .sdi(sdi), .sdo(sdo),
                 .trim(trim), .mux_sel(mux_sel), .div4_en(div4_en), .buf_en(buf_en));

    wire [7:0] outs = {buf_en, div4_en, mux_sel, trim};
    integer checks = 0, errors = 0;
    reg allow = 1'b1;                   // outputs may change only at a load strobe or reset
    reg [7:0] expect_outs = RST;        // what the shadow must hold
    reg [7:0] sr_model = RST;           // what the shift register must hold
    reg [7:0] got;
    integer i, k;
    reg [31:0] lfsr = 32'h1ACE_B00C;

    task check(input [255:0] what, input [7:0] have, input [7:0] want);
        begin
            checks = checks + 1;
            if (have !== want) begin
                errors = errors + 1;
                $display("FAIL %0t ns: %0s: got %b want %b", $time, what, have, want);
            end
        end
    endtask

    // Any output change outside a load strobe or reset is a glitch on the analog block.
    always @(outs) if (!allow && $time > 0) begin
        errors = errors + 1;
        $display("FAIL %0t ns: outputs changed while not loading: %b", $time, outs);
    end

    // one sclk period: sdi set while sclk low, sdo sampled just before the rising edge
    task clk_bit(input b, output o);
        begin
            sdi = b; #(T/4);
            o = sdo; #(T/4);
            sclk = 1'b1; #(T/2);
            sclk = 1'b0;
        end
    endtask

    // shift n bits of f (MSB first) with sen high; the sdo stream is returned in got
    task shift(input [15:0] f, input integer n);
        reg o;
        integer j;
        begin
            sen = 1'b1; #(T/4);
            got = 8'h00;
            for (j = n - 1; j >= 0; j = j - 1) begin
                clk_bit(f[j], o);
                got = {got[6:0], o};
                sr_model = {sr_model[6:0], f[j]};
                check("outputs held while shifting", outs, expect_outs);
            end
            #(T/4);
        end
    endtask

    task load;          // sen falling edge: the load strobe
        begin
            allow = 1'b1; sen = 1'b0; #(T/4);
            expect_outs = sr_model;
            check("outputs after load", outs, expect_outs);
            allow = 1'b0; #(T/4);
        end
    endtask

    task write(input [7:0] f);
        reg [7:0] before;
        begin
            before = sr_model;
            shift({8'h00, f}, 8);
            check("sdo stream = previous shift content", got, before);
            load;
        end
    endtask

    initial begin
        // ---- reset
        #(T/4); check("reset outputs", outs, RST);
        checks = checks + 1; if (sdo !== RST[7]) begin errors = errors + 1; $display("FAIL reset sdo"); end
        #(T/4); rst_n = 1'b1; #(T/4); allow = 1'b0;
        check("outputs after reset release", outs, RST);

        // ---- shift-in and latch: fixed patterns, then pseudo-random frames
        write(8'hA5); write(8'h00); write(8'hFF); write(8'h5A); write(8'h3C);
        for (i = 0; i < 8; i = i + 1) write(8'h01 << i);      // walking one
        for (k = 0; k < 16; k = k + 1) begin
            lfsr = {lfsr[30:0], lfsr[31] ^ lfsr[21] ^ lfsr[1] ^ lfsr[0]};
            write(lfsr[7:0]);
        end

        // ---- over-long frame: the last 8 bits count
        shift(16'h0F96, 12); load;
        check("12-bit frame keeps last 8", outs, 8'h96);

        // ---- sclk with sen low: readback capture only, outputs unchanged
        write(8'h6B);
        sdi = 1'b0; #(T/4); sclk = 1'b1; #(T/2); sclk = 1'b0; #(T/4);
        sr_model = expect_outs;
        check("outputs unchanged by sclk with sen low", outs, 8'h6B);
        // readback: shift out the shadow while writing 8'h2E
        shift({8'h00, 8'h2E}, 8);
        check("readback of shadow on sdo", got, 8'h6B);
        load;
        check("frame written during readback", outs, 8'h2E);

        // ---- sen pulse without sclk: reloads the same frame, no change
        sen = 1'b1; #(T/2); load;
        check("sen pulse without sclk", outs, 8'h2E);

        // ---- asynchronous reset in the middle of a frame
        write(8'h38);
        sen = 1'b1; #(T/4);
        got = 8'h00;
        for (i = 0; i < 3; i = i + 1) begin
            sdi = i[0]; #(T/4); sclk = 1'b1; #(T/2); sclk = 1'b0; #(T/4);
        end
        allow = 1'b1; rst_n = 1'b0; #(T/4);
        check("async reset mid-frame (no clock)", outs, RST);
        checks = checks + 1; if (sdo !== RST[7]) begin errors = errors + 1; $display("FAIL reset sdo mid-frame"); end
        sen = 1'b0; #(T/4); rst_n = 1'b1; #(T/4); allow = 1'b0;
        expect_outs = RST; sr_model = RST;
        check("reset holds after release", outs, RST);
        write(8'h91);       // checks the shift register was reset too (sdo stream = RST)

        #(T);
        if (errors == 0) $display("TB RESULT: PASS %0d checks", checks);
        else             $display("TB RESULT: FAIL %0d of %0d checks", errors, checks);
        $finish;
    end
endmodule
`default_nettype wire
