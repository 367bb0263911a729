// Test bench of the co-simulation shell alone: random control inputs, 0.02 to 3 ns apart, and
// a line for every change of the shell's inner outputs (ref) and of its ports (out). Some
// inputs come at the time of a batch that has just left, as d_cosim's shim applies an input
// where Icarus last stopped; an output change after such an input at that same time would be
// a second batch there and prints a late line.
`timescale 1ns/1ps

module cosim_spacing_tb;
    logic [6:0]  in = '0;
    logic [18:0] out_high, out_low;
    logic [37:0] ref_out, port_out;
    int          seed = 7, count = 2000;
    realtime     injected = -1.0;
    logic        tick = 1'b0;

    akipipe_ctrl_cosim dut (.in(in), .out_high(out_high), .out_low(out_low));

    assign ref_out  = {dut.out[37:13], !dut.hold, dut.out[11:0]};
    assign port_out = {out_high, out_low};

    always @(ref_out)  $display("ref %.3f %h", $realtime, ref_out);
    always @(port_out) $display("out %.3f %h", $realtime, port_out);

    always @(port_out)
        if ($realtime == injected) $display("late %.3f", $realtime);

    // input where Icarus stopped
    // The shim stops once the time step has no events left; ten rounds of nonblocking
    // updates stand in for that here.
    always @(port_out)
        if ($realtime > 0 && $realtime != injected && $urandom(seed) % 3 == 0) begin
            repeat (10) begin
                tick <= !tick;
                @(tick);
            end
            injected = $realtime;
            $display("input %.3f", $realtime);
            in[$urandom(seed) % 7] ^= 1'b1;
        end

    initial begin
        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("count=%d", count));
        repeat (count) begin
            #($urandom(seed) % 2980 * 1ps + 20ps);
            in[$urandom(seed) % 7] ^= 1'b1;
        end
        #10 $finish(0);
    end
endmodule
