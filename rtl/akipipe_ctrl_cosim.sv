// Co-simulation shell for d_cosim: ports are listed MSB first, one after the other.
// Icarus through d_cosim passes at most 32 bits a port (a wider port sticks or hangs the run),
// so the outputs leave as two halves of one vector.
`timescale 1ns/1ps

module akipipe_ctrl_cosim #(
    parameter realtime SPACING = 0.31   // ns, above the 0.3 ns delay of the d_cosim model line
) (
    input  logic [6:0]  in,
    output logic [18:0] out_high,
    output logic [18:0] out_low
);

    logic [37:0] out, spaced;
    logic [6:0]  taken;
    logic        hold, open = 1'b0;
    realtime     last = -1.0, seen = -1.0;

    // d_cosim drives every output low until the logic first runs, so HOLD leaves inverted
    // and the operating point starts with the holds on the mirror.
    assign {out_high, out_low} = spaced;

    // output spacing
    // d_cosim loses output changes when it hands over two batches in one call: the second
    // batch marks every output it leaves alone as unchanged. Two batches can share a call
    // only when they are less than the model's delay apart, so a batch that comes within
    // SPACING of the one before leaves at that one's time plus SPACING, and later batches
    // queue behind it. The changes of one time step join one batch until the next input: the
    // shim applies an input at the time where Icarus last stopped, which may be the time of a
    // batch that has already left. The model line adds the logic's 0.3 ns.
    initial taken = in;

    always @(in) begin
        open  = 1'b0;
        taken = in;
    end

    always @(out, hold) begin
        if (!open || $realtime != seen) begin
            open = 1'b1;
            seen = $realtime;
            last = $realtime >= last + SPACING ? $realtime : last + SPACING;
        end
        spaced <= #(last - $realtime) {out[37:13], !hold, out[11:0]};
    end

    akipipe_ctrl control (
        .clk   (taken[6]),
        .en    (taken[5]),
        .rdy1  (taken[4]),
        .cmp1  (taken[3]),
        .rdy2  (taken[2]),
        .cmp2  (taken[1]),
        .done  (taken[0]),
        .arm   (out[37]),
        .clkc1 (out[36]),
        .up1   (out[35:32]),
        .dn1   (out[31:28]),
        .go    (out[27]),
        .rst2  (out[26]),
        .clkc2 (out[25]),
        .up2   (out[24:19]),
        .dn2   (out[18:13]),
        .hold  (hold),
        .pd    (out[11]),
        .dout  (out[10:1]),
        .dvalid(out[0])
    );

    // Start settled and running, as a long burst leaves the control, so that a bench need not
    // simulate the clocks that resolve a power-up state with EN low.
    initial begin
        control.en_meta   = 1'b1;
        control.en_sync   = 1'b1;
        control.gate_open = 1'b1;
        control.awake     = 1'b1;
        control.settle    = '1;
        control.s         = 1'b0;
        control.p1        = 1'b0;
        control.t1        = 1'b0;
        control.p2        = 1'b0;
        control.t2        = 1'b0;
        control.d1_hold   = '0;
        control.dout      = '0;
    end

    // +vcd records the control's activity for the power estimate
    initial
        if ($test$plusargs("vcd")) begin
            $dumpfile("akipipe_ctrl.vcd");
            $dumpvars(0, control);
        end

endmodule
