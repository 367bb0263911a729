// Conversion control of the akipipe channel.
// Stage one runs a 4-bit search clocked by its comparator's ready pulses, then GO starts the
// residue window once stage two has been reset, and DONE starts stage two's 7-bit search; stage
// two is cleared and reset from its last decision to the next GO. Each comparator decision is
// requested by one edge of CLKC (two-phase handshake); the comparator times its own DAC settling
// and forces a late decision. EN low powers down at once, and only the release is synchronised,
// through a CLK-rise then CLK-fall pair and a settle count before HOLD.
`timescale 1ns/1ps

module akipipe_ctrl #(
    parameter int SETTLE = 4,   // CLK cycles from release to HOLD closing
    parameter int REFRESH = 2   // CLK cycles HOLD stays closed before a hold is fresh
) (
    input  logic       clk,
    input  logic       en,
    input  logic       rdy1,
    input  logic       cmp1,
    input  logic       rdy2,
    input  logic       cmp2,
    input  logic       done,
    output logic       arm,
    output logic       clkc1,
    output logic [3:0] up1,
    output logic [3:0] dn1,
    output logic       go,
    output logic       rst2,
    output logic       clkc2,
    output logic [6:1] up2,
    output logic [6:1] dn2,
    output logic       hold,
    output logic       pd,
    output logic [9:0] dout,
    output logic       dvalid
);

    // enable synchroniser and power state
    // A burst shorter than the settle count stays up until its holds are refreshed, so en_sync
    // clears at once only when the holds are fresh. The settle count is a thermometer code, so a
    // few clocks with EN low resolve any power-up state.
    localparam int COUNT_TOP = SETTLE + REFRESH;
    logic                   en_meta, en_sync, run, fresh, power_down;
    logic [COUNT_TOP - 1:0] settle;

    assign fresh      = settle[COUNT_TOP - 1];
    assign power_down = !en && fresh;

    always_ff @(posedge clk or negedge en)
        if (!en) en_meta <= 1'b0;
        else     en_meta <= 1'b1;

    always_ff @(negedge clk or posedge power_down)
        if (power_down) en_sync <= 1'b0;
        else            en_sync <= en_meta || (en_sync && !fresh);

    assign pd  = !en_sync;
    assign run = en_sync && en_meta;

    // clock gate
    logic gate_open, gclk;

    always_latch
        if (!clk) gate_open = en_sync;

    assign gclk = clk && gate_open;

    // The count restarts on the first gated edge after a wake and holds its top through
    // power-down, so no asynchronous path runs from the count back to the synchroniser.
    logic awake;

    always_ff @(posedge gclk or posedge pd)
        if (pd) awake <= 1'b0;
        else    awake <= 1'b1;

    always_ff @(posedge gclk)
        if (!awake) settle <= COUNT_TOP'(1);
        else        settle <= {settle[COUNT_TOP - 2:0], 1'b1};

    assign hold = en_sync && awake && settle[SETTLE - 1];

    // sampling
    // s is high from the sampling edge until DONE. ARM also waits for CLK low, because the top
    // plates float until then and the bottom plates would pull them far outside the supply.
    logic s, clear_s;

    assign clear_s = done || pd;

    always_ff @(posedge gclk or posedge clear_s)
        if (clear_s) s <= 1'b0;
        else         s <= run;

    assign arm = run && !s && !clk;

    // stage one
    logic       p1, t1, s1_done, reset_seen;
    logic [2:0] step1;
    logic [3:0] d1_hold;

    always_ff @(posedge gclk or posedge pd)
        if (pd)           p1 <= 1'b0;
        else if (run)     p1 <= !p1;

    always_ff @(posedge rdy1 or negedge s)
        if (!s) begin
            step1      <= '0;
            up1        <= '0;
            dn1        <= '0;
            s1_done    <= 1'b0;
            reset_seen <= 1'b0;
        end else if (step1 < 3'd4) begin
            up1[3 - step1] <= cmp1;
            dn1[3 - step1] <= !cmp1;
            step1          <= step1 + 1'b1;
            if (step1 == 3'd0) reset_seen <= rst2;
            if (step1 == 3'd3) s1_done <= 1'b1;
        end

    always_ff @(posedge rdy1 or posedge pd)
        if (pd)                             t1 <= 1'b0;
        else if (s && step1 < 3'd3)         t1 <= !t1;

    always_ff @(posedge rdy1 or posedge pd)
        if (pd)                             d1_hold <= '0;
        else if (s && step1 == 3'd3)        d1_hold <= {up1[3:1], cmp1};

    assign clkc1 = p1 ^ t1;

    // handshake
    // RST2 runs from stage two's last decision to GO, or from the sampling edge after a wake.
    // Clearing the code returns the last residue to stage two's top plates, and the reset takes
    // it down through the sample and stage one's search, so every window starts on VCM2.
    logic r2, clear_r2;

    assign go       = s1_done && reset_seen;
    assign rst2     = (s || r2) && !go;
    assign clear_r2 = go || pd;

    // stage two
    logic       p2, t2, clear2, clear_valid;
    logic [2:0] step2;
    logic [6:0] d2;

    assign clear2      = rst2 || pd;
    assign clear_valid = s || pd;

    always_ff @(posedge rdy2 or posedge clear_r2)
        if (clear_r2)           r2 <= 1'b0;
        else if (step2 == 3'd6) r2 <= 1'b1;

    always_ff @(posedge done or posedge pd)
        if (pd) p2 <= 1'b0;
        else    p2 <= !p2;

    always_ff @(posedge rdy2 or posedge clear2)
        if (clear2) begin
            step2 <= '0;
            up2   <= '0;
            dn2   <= '0;
            d2    <= '0;
        end else if (step2 < 3'd7) begin
            d2[6 - step2] <= cmp2;
            if (step2 < 3'd6) begin
                up2[6 - step2] <= cmp2;
                dn2[6 - step2] <= !cmp2;
            end
            step2 <= step2 + 1'b1;
        end

    // DVALID stays high from the last decision to the next sampling edge.
    always_ff @(posedge rdy2 or posedge clear_valid)
        if (clear_valid)                dvalid <= 1'b0;
        else if (!rst2 && step2 == 3'd6) dvalid <= 1'b1;

    always_ff @(posedge rdy2 or posedge pd)
        if (pd)                      t2 <= 1'b0;
        else if (!rst2 && step2 < 3'd6) t2 <= !t2;

    assign clkc2 = p2 ^ t2;

    // output code
    logic signed [11:0] code;

    assign code = $signed({2'b00, d1_hold, 6'b0}) + $signed({5'b0, d2[6:1], cmp2}) - 12'sd32;

    always_ff @(posedge rdy2 or posedge pd)
        if (pd)                         dout <= '0;
        else if (!rst2 && step2 == 3'd6)
            if (code < 0)               dout <= '0;
            else if (code > 12'sd1023)  dout <= 10'd1023;
            else                        dout <= code[9:0];

endmodule
