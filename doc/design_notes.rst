Design notes
============

These notes keep what the first transistor cut of the channel taught us: each failure met on the
way, its cause and the fix. Figures come from scratch runs of single blocks at the named corner
(schematic, no layout), unless a note names a sign-off run.

Channel and control
-------------------

Comparator handshake and the decision timeout
   The control has only the 62.5 ns clock, so a 2 ns forced decision written as a delayed
   assignment would synthesise to an immediate force. The timeout is a starved NMOS charging
   10 fF inside the comparator, started by its own latch clock, and the control holds no timed
   path. Each edge of CLKC asks for one decision; the comparator times its DAC settling with two
   long inverters and pulses RDY once it has decided. One bit cycle is 3.1 to 3.2 ns at typical
   and 3.9 to 4.0 ns at slow in a seven-decision block run, against the 3.5 ns budget.

Co-simulation output delay
   d_cosim adds 1 ns to every output unless its model sets ``delay``, so each bit cycle carried
   1 ns that no budget holds: a one-signal module measured 1.855 ns from bridge input to output
   where the bridges give 0.856 ns. With ``delay=1p`` the channel runs stopped within 100 ns on
   "time reversal in Icarus Shim VPI", because ngspice rejected steps back behind the time that
   Icarus had reached. The logic's 0.8 ns is now split into 0.5 ns in the input bridges and
   ``delay=0.3n``, which ran 200 ns of conversions at typical without that error (scratch run).

ARM before CLK falls
   DONE comes before CLK falls, and ARM then put the bottom plates back on the input while the
   top plates still floated. A full-scale input flip pushed the stage-one top plates to 1.47 V
   on a 1.08 V supply at slow. ARM now also waits for CLK low, which still leaves the bottom
   plates about 31 ns to track.

d_cosim ports over 32 bits
   With a 38-bit output port the Icarus co-simulation either hung at the first input event or
   left every output at 0 (a 33-bit port already failed, 32 bits worked). The shell now hands
   the outputs over as two 19-bit halves of one vector.

Outputs before the control first runs
   d_cosim drives every output low until Icarus first evaluates, which is after the operating
   point. With HOLD low there the holds floated and the operating point found VCM1 at 0.12 V,
   and the 108 pF of holds would have needed 13 us to charge. HOLD leaves the shell inverted,
   so the operating point starts with the holds on the mirror, and the shell starts the control
   in the settled running state that a long burst leaves, instead of simulating the clocks that
   resolve a power-up state with EN low.

Floating nodes at the operating point
   With ARM and RST2 low at the operating point, stage one's and stage two's top plates have no
   DC path, and the channel's operating point failed with every stepping method. The channel
   decks set ``rshunt=1e10``, which moves a 5 pF hold by 0.1 mV in 20 us. Block decks need no
   shunt.

Operating points at slow
   The residue and cmfb decks had no shunt at first, and at slow (-40 C and 27 C) their
   operating point failed: stage two's top plates and the amplifier's inner nodes have no DC
   path while the switches are off. They carry the same 10 Gohm shunt as the channel decks now;
   the cmfb bench at slow then gives 107.5, 114.4 and 121.2 degrees at -40, 27 and 85 C
   (``signoff sim`` of the cmfb bench at slow, schematic).

Power deck arithmetic
   The power deck multiplied its charges by ``{vdd}``, which the control language does not
   see, so the run printed no figure. It now reads the supply and reference levels back with
   measures. That run's integrals give 119.8 uA from VDD (IREF included) and 22.8 uA from VREFP,
   0.167 mW, and OpenSTA gives the control 0.281 mW on the same run's activity; most of that is
   its default activity on internal nets that the recorded ports do not annotate.

A late code and its sample
   At slow and 85 C a conversion ends 0.66 ns after the next sampling edge. The convert
   measurement first gave such a code to that edge and reported a margin of 62 ns and errors of
   hundreds of LSB. A code now belongs to the last edge at least 20 ns before it, and the margin
   is taken to the edge after its own sample, so it goes negative.

make convert and the supply row
   Since the row function_fast_low_supply sets vdd = 1.08 V, ``signoff sim`` of the convert
   bench at typical 27 C ran a second set at 1.08 V, and make convert handed both sets to the
   measurement, which refused the second file (make convert in a clean clone of c4c5476, 35
   minutes of one core for both sets). make convert now sets vdd = 1.2 V as well and reads
   that one run.

Simulation time
   ngspice cuts trtol to 1 whenever XSPICE devices are present, and it takes the tran step as
   its largest step: ``set xtrtol=7`` restores the default step control and took a 45 ns
   channel run from 103 s to 75 s (first cut). A largest step of 100 ps, 500 ps or 2 ns gave
   the same codes in 530, 518 and 514 s: the busy stretches set the step.

   On the netlists of commit a394204 (extracted core) a scratch run of four inputs at typical
   27 C, reltol = 1e-4, took 671 CPU-s (636 in a repeat), about 125 s a conversion: 11334
   accepted and 4556 rejected time points, about 2000 accepted a conversion and spread evenly
   over it, 5.2 Newton iterations each, 3511 equations. The matrix load took 557 s (83%), most
   of it the PSP model's evaluation (perf: eval in psp103.osdi and libm's pow, log and exp),
   the factor 69 s and the solve 19 s. ``itl4 = 30`` changed nothing, so the rejected points
   are truncation-error rejections, not failed Newton loops; abstol = 1e-10 saved 3%.
   reltol = 3e-4 took 454 s and 1e-5 1275 s (see Tolerance of the benches).

   Not taken: KLU (``option klu``) in place of ngspice's default sparse solver. Two inputs at
   typical 27 C at 3e-4 (scratch runs side by side) gave the same codes, DVALID within 0.03 ns
   and 24456 against 24485 Newton iterations in 297 against 351 s, the factor falling from 37
   to 13 s; one input at slow -40 C and at fast 85 C ran 10% and 15% faster, and the residue
   deck 10 to 16% faster with its gain within 0.003. But with KLU the channel's operating point
   at slow -40 C failed in three of the four ramp segments: gmin and source stepping both
   failed, where source stepping completes without KLU (op of ramp segment 0, scratch runs).
   The residue decks and the trim search ran with KLU from 89ab8cc until the inner hold during
   RST2 came back (attempt 3, under Residue memory on the drawn core): the residue deck's
   operating point at slow -40 C then failed with KLU and mismatch sample 13 stopped at
   12.5 ns, and both ran through without it (scratch runs of the CI's decks, 119 and 127
   CPU-s). No deck uses KLU now.

   Not taken either: a largest step of 400 ps cut the accepted points of the two inputs by 13%
   but the Newton iterations by 4%, because the quiet stretches then need more iterations a
   point.

CPU per run
   The channel decks print ngspice's "Total analysis time", which this build counts as elapsed
   time, so it exceeds the process's CPU time when runs outnumber the cores: the wake at
   typical (3e-4) gave 909 s beside up to eleven other runs and 2267 s in the CI run below,
   where seventeen ngspice runs shared the 8 cores and each had about 47% of a core (ps). The
   ramp bench prints its segments' CPU time from rusage, as the scratch runs count theirs.

   The whole ``.ci/run`` of 7f06bca on a clean clone took 100 minutes on 8 cores (sign-off's
   spec group 5924 s), over the 90 that the run is kept to. ngspice's analysis time a run:
   convert 1405 to 1751 s at the seven points and 2064 s at fast 1.08 V 85 C, wake 2062 to
   2125 s, power 2614 s, sleep 257 s, residue_channel 1362 s; the ramp's segments 954 to
   1072 CPU-s (3958 to 4162 a corner, from rusage). The same channel decks took 1.5 to 1.9
   times their analysis time in the run of ea6da19 below, and the ramp's segments 1.4 times
   their CPU time, with only the control's RST2 and the one residue_channel run added, so each
   run got less from the machine than then. The spec group started the convert runs at once
   and the ramp, wake and power only 40 minutes in, behind the locked rows' residue, mismatch,
   trim and cmfb runs; the two own-row channel runs, convert at fast 1.08 V and
   residue_channel, started at 60 and 76 minutes and ended last, at 95 and 99 minutes.

   The whole ``.ci/run`` of ea6da19 on a clean clone took 60 minutes on 8 cores (sign-off's
   spec group 3597 s), with the residue decks without KLU. ngspice's analysis time a run: convert
   748 to 961 s at the seven points and 1444 s at fast 1.08 V 85 C, wake 1404 to 1435 s, power
   1825 s, sleep 172 s; the ramp's segments 660 to 744 CPU-s (2728 to 2948 a corner, from
   rusage); the 57 residue, residue_alternating and residue_cm runs 105 to 191 s and the trim's
   three 242 to 255 s of wall time each (their files' times). Against the run below every
   channel deck took about half the analysis time and each ramp segment about two thirds of its
   CPU time, with the same channel decks apart from the inner hold; why was not looked into.

   The whole ``.ci/run`` of 89ab8cc on a clean clone took 90 minutes on 8 cores (sign-off's
   spec group 5344 s): the ramp as four segments with one warm-up each and the trapezoidal
   method, the residue decks at 3e-4 with KLU, the convert set one conversion shorter. Before
   that, the whole ``.ci/run`` of 0dc87e4 on a clean clone took 131 minutes on 8 cores, channel
   benches at reltol 3e-4, residue benches at 1e-4:

   ====================  ====  =========================  ===================================
   Bench                 Runs  ngspice time a run (s)     Wall time, what it measured
   ====================  ====  =========================  ===================================
   convert               7     1616 to 2032               27 to 34 min beside each other; codes
                                                          and margin at -40, 27 and 85 C
   convert, fast 1.08 V  1     2954                       49 min, started at 81 min with
                                                          seventeen runs on the 8 cores
   residue               39    not printed                about 6 min each; nine points, 30
                                                          samples
   trim                  1     not printed                13 min, codes 20, 21 and 22
   ramp                  3     --                         ran out of its 60 minutes in the
                                                          second round of four segments
   wake                  3     2267 to 2285               38 min each
   power                 1     3274                       55 min
   sleep                 1     319                        5 min, then the logic's leakage run
   residue_cm            9     not printed                4 to 10 min each
   residue_alternating   9     not printed                5 to 7 min each
   ====================  ====  =========================  ===================================

   Runs start in the order of their rows, the locked file's first: the seven convert runs and
   the 39 residue runs filled the first 55 minutes, and the ramp, wake, power and sleep benches
   started between 54 and 65 minutes. By CPU the run needs about 62,000 s (convert 8 times about
   1750, residue, residue_cm, residue_alternating and trim about 60 runs of about 350, the ramp
   7740 to 7868 CPU-s a corner, wake 3 of about 1000, power about 1600), at least 129 minutes on
   8 cores, so on this machine the whole ``.ci/run`` cannot end within 90 minutes; the ramp is
   over a third of it and the residue benches a third. The ramp bench now has 120 minutes and
   the convert bench 90. signoff sim of the ramp at the three corners, twelve segments at a
   time, then took 54 minutes and gave 0.50 LSB at each.

   Earlier whole runs: a585f80 took 86 minutes (5173 s) on the CI machine, with every channel
   bench at 1e-4, and a394204, with nine more residue runs, did not end within its 120 minutes
   there. On this machine the CI run of a394204 had its seven convert runs at 2482 to 3030 s
   (1e-4) and was stopped after 52 minutes. The run of 937cfb3, the first on the extracted
   core, took 77 minutes with four convert runs of 1324 to 1498 s of ngspice time each.

Ramp in segments
   The ramp runs as four segments of sixteen steps side by side (tools/ramp.py, all four ngspice
   runs at once), each led by one warm-up conversion at its first step, which the clock's first
   edge converts before the input list begins. Eight segments of eight steps with two warm-up
   conversions each took 80 conversions a corner, and four with one take 68. With one warm-up
   instead of two, segment 4 of the eight (reltol 3e-4, KLU, scratch runs) gave the codes of
   the 1e-5 reference at typical, slow and fast. ngspice resolves a relative include from the
   run's own folder, so the segment decks name the header, the cells and the channel top by
   absolute path. At typical the 80 conversions took 3568 CPU-s (425 to 459 s a segment), about
   44 s a conversion or 11.6 CPU-minutes per microsecond, and all 64 codes were within 0.50 LSB
   (signoff sim of the ramp at typical 27 C, schematic, while the amplifier was being rebuilt).

   With the trapezoidal method at 3e-4 the four segments of the whole ramp took 4189 to 4362
   CPU-s a corner against 7740 to 7868 with gear and eight segments, and gave 0.50 LSB at
   typical, slow and fast (scratch runs, twelve side by side). Against the 1e-5 gear reference
   segment, trap kept the codes at slow and typical and moved the step that lies on a
   transition at fast, as gear at 3e-4 does at typical.

Stale codes at fast
   At fast the steps at -0.922, -0.891 and -0.859 V of ramp segment 0 gave code 24, the code of
   -0.953 V, because those inputs were never sampled. ARM stayed low in the clock period before
   each of them, so the bottom plates never went back to the input and the top plates never went
   back to VCM1, and stage one converted again the charge it held from the sample before. The
   control did raise ARM, but the co-simulation lost it. ARM rises on CLK's falling edge, and at
   fast stage two's sixth RDY2 comes within about 0.1 ns of that edge. In the four periods that
   lost ARM it came 19 to 39 ps after the edge. In both cases we logged, d_cosim passed on the
   outputs of the second input change 0.3 ns after the first one and dropped the first change's
   own output (ARM). The circuit and the control are not at fault, so neither is changed. The
   loss lies between Icarus and ngspice's event nodes, in d_cosim and its Icarus shim, and until
   that keeps every output change, any bench in which two control inputs change within one time
   step can return a code from a sample that was never taken. No bench checks for this yet.

   The figures come from scratch runs of segment 0 (or of its first three inputs) built with
   tools/ramp.py at fast 85 C and typical 27 C, schematic, with the control's signals logged by
   a copy of the co-simulation shell and ngspice's event nodes written with ``eprvcd``.

   ==========================================  ===================  =====================  ==============
   Figure                                      Fast                 Typical                Run
   ==========================================  ===================  =====================  ==============
   codes, -0.953 to -0.859 V                   24, 24, 24, 24       23, 40, 56, 71         segment 0
   stage-one residue when WIN opens            -13.37, -13.21,      -13.57, +13.51,        segment 0
                                               -13.05, -12.89 mV    +40.59, -40.65 mV
   stage-two top plates at DONE                -76.95, -76.13,      -83.87, +83.45,        segment 0
                                               -75.24, -74.29 mV    +248.81, -249.30 mV
   conversions preceded by ARM, of 10          6                    10                     segment 0
   CLK fall and RDY2 at the control, lost ARM  104.302, 104.330 ns  not run                three inputs
                                               229.302, 229.321 ns
   CLK fall and RDY2 at the control, good ARM  166.804, 166.878 ns  not run                three inputs
   ==========================================  ===================  =====================  ==============

   The stale residues drift by 0.16 mV a conversion, as a held sample leaks, and the amplifier
   and stage two converted them as they would a fresh one. In Icarus's log ARM was high from
   the CLK fall at 104.3 ns to the next sampling edge at 135.6 ns, while ngspice's node d_arm
   did not change there, and CLKC2 changed at 104.602 ns, exactly 0.3 ns after CLK fell. Where
   the two inputs were 74 ps apart, ARM came 0.3 ns after CLK and CLKC2 0.3 ns after RDY2. The
   ARM lost before the first step (-0.984 V) does not show, because the warm-up conversions
   before it have the same input. With CLK's high time cut from 31.15 to 30.9 ns,
   which moves the edge away from RDY2, the same segment at fast took every sample and was
   within 1.50 LSB (codes 9, 24, 39, 54, 73, 88, 103 and 118), the gain error at stage-one
   boundaries. The missing codes of the first cut at typical and the DVALID pulses lost at fast
   with reltol = 1e-3 may have the same cause, but they were not probed.

   Each run below is one ngspice process, with two running at a time.

   ===================================================  ======
   Run                                                  CPU s
   ===================================================  ======
   segment 0 at fast 85 C, probes                       526.3
   segment 0 at typical 27 C, probes                    525.5
   first three inputs at fast, Icarus dump               185.8
   first three inputs at fast, control log               191.1
   first three inputs at fast, control log and eprvcd   193.5
   segment 0 at fast, CLK high for 30.9 ns               454.9
   ===================================================  ======

   The run with the Icarus dump stopped at its last ``wrdata`` on a misnamed probe after the
   transient had finished, and its dump was cut short when the process ended, so it gave no
   figure.

   The loss is in d_cosim's code model. We read its published source, whose warnings match
   those in the installed ngspice 45. Icarus takes an input only when ngspice next advances
   it, and it stops at its first output change. If the analog step ends within the model's
   delay of that change, d_cosim hands the change over at once and goes on, in the same call,
   with the next input queued for the step. When that input changes other outputs, d_cosim
   writes the outputs a second time and marks every output that the second batch leaves alone
   as unchanged, which cancels the first batch. At 104.302 ns Icarus stopped at ARM, took RDY2
   at that same time (28 ps early) and toggled CLKC2, and ARM was cancelled. A smaller model
   delay only narrows the window, and at 20 ps a run of three inputs at fast reported "time
   reversal in Icarus Shim VPI" 12 times.

   A co-simulation shell (rtl/akipipe_ctrl_cosim.sv) that kept batches of output changes at
   least 0.11 ns apart was tried, longer than a model delay of 0.1 ns, so that two batches never shared a
   call. Of the logic's 0.3 ns of output delay, 0.2 ns is a transport delay in the shell and
   ``delay=0.1n`` is in the model line of tools/make_benches.py and the generated decks, so an
   output still comes 0.8 ns after its input. A batch that comes within 0.11 ns of the one
   before waits out the rest (CLKC2 waited 88 ps after the CLK fall at 104.3 ns), and a pulse
   shorter than 0.11 ns can be lost. Changes in the time step of the last batch join it, which
   is safe only because the shell's delay is above zero. The control itself is unchanged. The
   check is a scratch probe, run with a copy of the shell that also logs, which compares every
   ARM rise in Icarus's log with the rises on ngspice's ARM node and counts the sampling edges
   that had an ARM pulse before them.

   ==============================================  ==========================================
   Run (schematic, fixed inputs)                   Result
   ==============================================  ==========================================
   first three inputs at fast, old shell, 0.3 ns   ARM lost at 104.302 and 229.301 ns, 3 of 5
                                                   rises reached ngspice
   first three inputs at fast, new shell, 0.1 ns   5 of 5 rises, no warning, same codes
   first three inputs at fast, old shell, 0.1 ns   5 of 5 rises, but the logic is 0.2 ns
                                                   faster and the second code moves to 10
   first three inputs at fast, old shell, 20 ps    12 "time reversal in Icarus Shim VPI"
   segment 0 at fast 85 C, new shell               10 of 10 samples with ARM, codes 9, 24,
                                                   39, 54, 73, 88, 103, 118, 1.50 LSB, no
                                                   warning
   segment 0 at typical 27 C, new shell            10 of 10 samples with ARM, codes 7, 23,
                                                   40, 56, 71, 87, 104, 120, 0.50 LSB, no
                                                   warning
   segment 0 at slow -40 C, new shell              10 of 10 samples with ARM, codes 5, 22,
                                                   40, 58, 69, 86, 104, 122, 2.50 LSB, no
                                                   warning
   segment 0 at slow -40 C, old shell, 0.3 ns      10 of 10 samples with ARM, the same codes
   convert at typical 27 C, old and new shell      same 19 codes, 0.3 LSB, DVALID within
                                                   0.03 ns, margin 24.001 and 24.014 ns
   both shells in Icarus alone, 200000 random      every output of the new shell equals the
   input changes 0.5 to 5.5 ns apart               old one 0.2 ns later (17093 changes)
   ==============================================  ==========================================

   The fast segment now gives the codes of the run with CLK's high time cut to 30.9 ns. The
   2.50 LSB at slow comes with the old shell as well, so the spacing does not cause it. The
   convert runs are ``signoff sim signoff/akipipe.toml convert --corner typical --at temp=27``
   and the others are the probe, each one ngspice process with at most two of ours running.

   ==============================================  ======
   Run                                             CPU s
   ==============================================  ======
   first three inputs at fast, old shell, 0.3 ns   185.8
   first three inputs at fast, new shell, 0.1 ns   199.5
   first three inputs at fast, old shell, 0.1 ns   207.3
   first three inputs at fast, old shell, 20 ps    188.7
   segment 0 at fast, new shell                    578.9
   segment 0 at typical, new shell                 507.8
   segment 0 at slow, new shell                    498.0
   segment 0 at slow, old shell                    587.9
   first three inputs at typical, old shell        249.0
   first three inputs at typical, new shell        244.0
   convert at typical, old shell                   954.1
   convert at typical, new shell                   1140.6
   ==============================================  ======

   The convert figures are ngspice's own analysis time, the others the process's user and
   system time. The second convert run took 19% more CPU, but other work loaded the machine
   differently during the two runs. Back to back on the first three inputs at typical, the old
   and new shell took 46828 and 46893 Newton iterations, with 9141 and 9149 accepted and 3571
   and 3584 rejected time points, so the spacing costs no measurable time. The wake, sleep,
   power and ramp benches and the convert bench at slow and fast were not run with the new
   shell.

   It did not hold in the whole CI run of c9b2b6e (79 minutes on 8 cores, schematic): the wake
   bench at fast stopped on "time reversal in Icarus Shim VPI" at 1.764 us, and the power bench
   at typical had not finished after 45 minutes, where it took about 13 CPU-minutes before (17
   ngspice runs shared the 8 cores then, so the shell is not proven to be the cause there; after
   the revert the power bench alone gave 0.476 mW in 870 CPU-s). So
   the shell and the 0.3 ns model delay are back as they were, and the stale codes at fast
   stand in the pending list again under ramp_corners.

   With the old shell back, the CI run of 1c326b6 (64 minutes) lost codes at typical as well:
   the convert bench gave no code for the samples at 322.55 and 385.05 ns and the ramp read
   16.5 LSB. Since DONE waits out the amplifier's release, stage two's last decision comes 28
   ps before the CLK fall reaches the control in every conversion at typical, so the two
   batches often share a call. The shell now keeps the logic's outputs as they are and the
   model's delay at 0.3 ns, and only a batch that comes within 0.31 ns of the one before waits
   until that one's time plus 0.31 ns. Two batches then never lie within one model delay of
   each other, and an output is never held back otherwise, so the step truncations that led to
   the time reversal stay as rare as with the old shell. Later batches queue behind a waiting
   one, so no change is merged or lost. In a scratch copy that logs each wait, the batch that
   CLK's fall starts waited 0.28 to 0.30 ns once a conversion at typical, and DVALID comes
   0.27 to 0.29 ns later than with the old shell.

   The first form of this shell let every change of a time step join that step's batch. On
   the extracted core (Put back on the mirrored amplifier) the convert set then repeated code
   998 for the input at -0.95 V, with no warning in the log. The shim applies an input at the
   time where Icarus last stopped, which can be the time of a batch that has just left, so the
   logic's answer to it joined a batch that was already gone and made a second one at that
   time. An input now closes the batch of its time step, and the logic sees the input only
   after that. The same run then gave code 24 there, and the convert set on the schematic gave
   the same 19 codes as with the first form. tests/test_cosim_shell.py drives the shell in
   Icarus with 20,000 random input changes, a third of them at the time of a batch that has
   just left, and checks that every change leaves in order, at least 0.31 ns after the batch
   before, and never at the time of such an input. The first form fails it with 167 such
   changes (seed 7), the old shell with 255.

   ================================================  ========================  ========
   Run (schematic)                                   Result                    CPU s
   ================================================  ========================  ========
   convert at typical 27 C, old shell                no code at 322.55 and     1014
                                                     385.05 ns
   convert at typical 27 C, first form of this       19 codes, 0.3 LSB,        1050
   shell                                             margin 22.91 ns
   ramp at typical 27 C, first form                  0.50 LSB                  4146
   ramp at fast, first form                          1.50 LSB                  3764
   wake at fast, first form                          159.2 ns, no warning      514
   power at typical 27 C, first form                 0.455 mW                  855
   convert at typical 27 C, this shell               the same 19 codes         906
   ================================================  ========================  ========

   The runs are ``signoff sim`` of one bench at one corner, with up to seven of our ngspice
   processes on the 8 cores, and the CPU figure is the user time of the whole command.

Operating points of the mismatch samples
   In the CI runs of c9b2b6e and 1c326b6 the residue deck of mismatch sample 9 stopped at its
   transient's operating point (timestep too small, NaN on VREFP), while a plain op of the same
   deck converged and a transient started after that op converged too (gain 8.554, 2.88 mV,
   scratch run of the deck, 131 CPU-s). So the residue decks now run op before the transient.
   In the CI run of d3ea146 sample 9 gave 8.554, but sample 21, which had converged from zero
   before, failed the transient's operating point after the op, and a plain transient of its
   deck converges. A deck that retries cannot help under signoff, which counts the first
   attempt's error lines, so sample 21 stood as an error in the pending list with the
   mismatch rows. On the extracted core with the 47 ns deck every one of the 30 samples
   converged after the op (CI run of 937cfb3, sample 21 at 9.505 and 4.18 mV), so the op stays.

Tolerance of the benches
   The channel decks (convert, ramp, wake, power and sleep), the residue decks and the trim
   search set reltol = 3e-4 for themselves (tools/make_benches.py); the cmfb bench keeps the
   configuration's 1e-4. The runs behind the choice for the channel decks, all on the netlists
   of commit a394204 (extracted core, code 21):

   =======================================  =====================================
   Run                                      3e-4 against the tighter run
   =======================================  =====================================
   ramp segment 4 against 1e-5 (make        codes equal at slow and fast; at
   reltol)                                  typical +0.04688 V gives 535 against
                                            536, a step on the transition
   convert set, slow 85 C, against 1e-4     codes equal, DVALID up to 0.13 ns
   (signoff sim)                            later, margin 5.188 against 5.281 ns
   convert set, fast -40 C, against 1e-4    codes equal, DVALID up to 0.05 ns
   (signoff sim)                            later
   wake, typical, against 1e-4 (signoff     codes equal, first valid code at
   sim)                                     166.413 against 166.406 ns, DVALID
                                            within 0.08 ns, held lines within
                                            0.8 mV
   four conversions at typical (scratch,    windows within 2.8 ps of 10.42 to
   probes) against 1e-5                     10.49 ns, DVALID 0.07 to 0.08 ns
                                            later
   residue, slow -40 C, against 1e-4        gain 8.2220 against 8.2114
   (signoff sim)
   residue, slow 85 C, fast -40 C and       gain 7.8456, 8.0192 and 8.0102
   typical 27 C, against 1e-4               against 7.8449, 8.0253 and 8.0136
   =======================================  =====================================

   The 1e-4 runs are those of the CI run of a394204 or, for the wake, signoff sim beside it.
   The scratch profile runs, five side by side, took 454 CPU-s at 3e-4 against 636 at 1e-4 and
   1275 at 1e-5; the ramp segments 822 to 891 CPU-s against 2451 to 2601 at 1e-5, six runs
   side by side. In the whole CI run of 0dc87e4 the seven convert runs took 1616 to 2032 s of
   ngspice's analysis time against 2482 to 3030 s in the CI run of a394204, eight runs on the
   8 cores in both.

   The later DVALID lowers the timing margin, so the tolerance errs toward the limit there.

   The residue decks first stayed at 1e-4, because 3e-4 moved the gain 0.13% at slow -40 C
   against the 1e-4 run. Against a 1e-5 reference (scratch runs of the residue deck, each with
   KLU, on the netlists of this commit) 1e-4 is no closer on the deviation:

   ==============  =========================  =========================  ==================
   Point           Gain 1e-5, 1e-4, 3e-4      Deviation (mV)             CPU-s 1e-5, 3e-4
   ==============  =========================  =========================  ==================
   typical 27 C    8.0153, 8.0133, 8.0099     0.81, 0.79, 0.75           534, 216
   slow -40 C      8.2091, 8.2087, 8.2198     3.85, 3.64, 3.92           545, 226
   fast -40 C      8.0271, 8.0223, 8.0173     2.54, 2.57, 2.57           566, 236
   ==============  =========================  =========================  ==================

   So 3e-4 moves the gain by up to 0.011 (0.13%), against 0.24 from 8 to either limit, and the
   deviation by up to 0.07 mV, where 1e-4 moved it by 0.21 mV; 3e-4 takes 29% fewer Newton
   iterations. The largest gain of the nine points (8.211 at slow -40 C at 1e-4) then reads
   about 0.01 higher. In the same scratch runs the trapezoidal method ran 1.3 times faster than gear
   at 1e-4 and 2 times faster at 3e-4, but DVALID then came 0.1 and 0.3 to 0.4 ns later. Earlier,
   one segment at reltol = 1e-3 took 182 to 207 CPU-s against 940 to 983 s at 1e-5 and gave no
   code for four of the ten samples at fast. The ramp's steps lie exactly on code transitions,
   so such a comparison can flip a code with no change in the error figure.

Missing codes near stage-one thresholds
   The convert measurement read only the codes that came, so a conversion that never raised
   DVALID went unseen. On the first cut at typical the inputs half an LSB above 0 V and below
   0.5 V gave no code at all, and the bench still reported 0.3 LSB. The measurement now wants
   one code for every sampling edge after the warm-up and names the samples without one. With
   the resized comparator both inputs convert exactly (codes 512 and 767, a five-conversion
   scratch run at typical 27 C, schematic), but the cause in the first cut's comparator or
   handshake was not traced.

Memory between integrations
   On one netlist the residue bench read a gain of 7.604 and 6.22 mV of deviation with eleven
   residues, and 7.641 and 3.94 mV with six (scratch runs at typical 27 C, schematic). Only the
   order and size of the steps between integrations changed, so consecutive integrations were
   not independent; the cause on the schematic was not traced. On the drawn core the two read
   within 0.05% of each other, and what one integration leaves to the next is under Residue
   memory on the drawn core.

Series rppd in one element
   LVS merges series resistors, so a string of equal rppd units may be one element in the
   schematic. The kit's model carries a head resistance at each end of an element, though, so
   twelve 1u x 7u units give 22.42 kohm and one 1u x 84u element 21.65 kohm (3.4% less). With
   the first cut's window, merging the replica's string moved the gain at code 19 from 7.98 to
   7.89 (typical 27 C, schematic). The heads are about 70 ohm each on a 0.5 um unit and 35 ohm
   on a 1 um unit (ngspice operating points at typical). A ratio that the gain depends on
   therefore keeps one element for each drawn unit, or the merged element's heads are counted
   in its ratio.

Residue read at slow
   The residue bench read stage two 15 ns after GO, but at slow, 27 and 85 C the window is 12.5
   to 13.5 ns and the amplifier releases its outputs 1.3 ns after WIN falls, so the read came
   during the integration, and the first integration after the operating point carried a
   start-up charge (158 fC with no residue at slow, -40 C). The bench reported 34 to 53 mV of
   deviation at slow. It now reads 18 ns after GO and starts with a warm-up cycle that is not
   read; the deviation at slow is 3.0 to 4.7 mV (`signoff sim` of the residue bench at slow,
   2026-12-20, schematic).

Static stage-one code in the residue bench
   The first residue bench held the stage-one code during tracking as well. cdac1's moving
   drivers are off during tracking only because UP and DN are low then, so they fought the
   input switches: the bottom-plate bus sat 8 to 89 mV below the input, and the bench read a
   gain of 5.8 with 52 mV of bow. The bench now applies the code after ARM falls, as the control
   does, and reads 7.51 with 0.42 mV of deviation at code 16 (scratch run, typical).

Gain at the channel's own alpha
   With the arrays' real alpha1 and alpha2 the gain at code 16 was 7.51, 6% low, which left
   the trim at the top of its range. C_D went from 34 to 36 units; the trim search at typical
   then reads 7.36 at code 0, 8.37 at code 31 and picked code 20 (sign-off run of the trim bench
   at typical, schematic). With the 10 Gohm shunt in the residue deck the same search reads
   7.997 at code 19 and 8.020 at code 20 and picks 19, which was then the committed code
   (`signoff sim` of the trim bench at typical, schematic, 2026-12-20).

Trim search on the bench's own integrations
   The trim search integrated only three residues (-62.5, 0 and +62.5 mV) to save time. On the
   rebuilt amplifier those read 8.043 at code 19 and 8.008 at code 18, so the search picked 18,
   while the residue bench's seven integrations read 8.017 at code 19 (signoff sim of the trim
   and residue benches at typical 27 C, schematic). Consecutive integrations are not
   independent (see Memory between integrations), so the search now runs the residue bench's
   own integrations, and the code it picks is the one that centres the row's own figure.

Short bursts and the holds
   A burst shorter than the settle count would never refresh the holds. When EN falls before
   the holds are fresh, the control stays up, finishes the count and keeps HOLD closed for two
   clocks before it powers down. The count is a thermometer code, so a few clocks with EN low
   resolve any power-up state, and no asynchronous path runs from the count back into the
   synchroniser.

Loop break for the cmfb bench
   signoff drops ``.if`` blocks from a cell's netlist, so a parameter that opened the
   common-mode loop gave two copies of the sense capacitors. The amplifier brings the loop out
   as CMSENSE and CMC, and the channel top and the residue benches join them. (A wrapper that
   joined them inside the block would have hidden the drawn cell behind a level that signoff
   does not extract.)

Wake bench from a cold start
   The first wake deck held CLK low for the 16 us cold charge. Under ``uic`` the control sees EN
   low at the start, and its release needs clock edges, so PD stayed high and the holds never
   charged (VBN 3.9 mV after 16 us, scratch run). Eight clock edges now wake the control
   before CLK stops for the charge. CLK also stops while the channel sleeps and restarts four
   edges before EN rises, because a 20 us sleep with CLK running cost about 15 minutes of CPU
   in edges alone; the sleep bench keeps CLK running. The deck's largest step is 10 ns; with
   2 ns the quiet charge and sleep took 27,000 of 49,500 points.

Control's sleep current
   The synthesised control on the kit's cells draws 3.0 uA at fast, 85 C with EN low and CLK
   running (tools/sleep.py), against 2.5 uA for logic and synchroniser together. A transistor
   run of the 225 cells costs about 1.4 s per nanosecond, so the step averages over four clock
   periods once the count has put the control down.

Sampling and arrays
-------------------

VREFP dip
   A bit-3 step draws about 50 fC in 0.2 ns, so the dip is set by the 5 ohm feed. 9.5 pF of
   decoupling only reached 1.22 mV. Minimum control buffers slow the step's edge; with 5.4 pF the
   dip is 0.80 mV at typical and 1.16 mV at fast, and the step still settles to 0.25 mV in
   0.44 to 0.90 ns.

cdac2 reset gate
   Minimum-length devices at 0.55 V give 183 kohm for a 1 um pair at ss, -40 C. A 0.3 um NMOS
   has the lower threshold (7.8 kohm), with a PMOS of equal width to cancel part of the kick.

Boost losses and the sampling instant
   The top-plate switch lost 9.0% of its boost with 0.22 pF and the input switch 7.9% with
   1.2 pF at fast; they now have 0.34 pF and 1.45 pF (loss 7.4% and 6.5%). The larger top cap
   slowed the opening to 137 ps at slow; stronger CLK devices bring it to 115 ps.

Driver enable
   With 1 um delay inverters the drivers came on 0.86 ns after ARM fell, too late for the move
   to split. 0.5 um devices give 0.43 ns, 0.26 to 0.32 ns after the input switches are off.

Comparator and bias
-------------------

Finger width and current density
   A single 5 um reference finger gave 1.52 uA/um in a 1 um test sink. Every mirror device and
   every device on a bias line now uses 1 um fingers, which is how the bias lines' densities
   are defined.

Bias operating point and start-up
   The operating point failed at slow with the power-down switches above the sinks; they now
   sit between cascode and sink, the divider is three long rppd, and the replica resistors are
   1 um wide. The cascode gate needed the VBP branch, which needed the cascode gate: a diode from
   IREF to the cascode node breaks the deadlock and sits at Vgs = 0 in operation.

Case-insensitive node names
   Internal nodes named hold and pd were the HOLD and PD ports, so the block's buffers drove its
   own input pins. They are now track, run and down.

Comparator speed at slow
   The settling delay took 1.25 to 1.32 ns at ss, -40 C and 1.49 to 1.55 ns at ss, 85 C, and the
   timeout took 2.82 and 3.55 ns there. Delay inverters of 0.7 um instead of 0.88 um bring the
   latch clock to 1.04 and 1.20 ns, still after cdac2's largest step has settled to 0.5 mV
   (0.92 and 0.95 ns, without the amplifier's load), and a 1.5 um timer device gives a timeout
   of 1.64 and 1.93 ns at slow and 0.87 ns at fast. CLKC to RDY with 1 mV in is 1.97 to 2.09 ns
   at slow, and a bit cycle with the bridges 2.82 to 2.94 ns. A timeout inside 1.5 to 2 ns at
   every corner would need a spread under 1.33; a starved MOS timer spreads 1.98 and an rppd
   with MIM timer 1.97, so the 2 ns bound is held at slow.

Comparator offset
   The first cut's comparator gave an input offset sigma of 4.8 mV over 30 seeds at typical
   against the 2 mV that the redundancy budget allows. Shifting one device at a time in the
   offset deck (typical, no mismatch) gave the share that reaches the input: 0.98 of an input
   device's threshold, 0.34 of a latch NMOS, 0.22 of a latch PMOS and 0.02 of a reset device.
   The kit's mismatch models also draw each device's length (2 nm) and width (4 nm), which does
   not shrink with area and is 1.5% of current factor at 0.13 um. The root sum of the shares of
   the present sizes is 3.64 mV.

   ============================  ======================  ==============  ============
   Pair                          Size, first cut to now  Pair sigma      Share at input
   ============================  ======================  ==============  ============
   input NMOS (threshold)        8u/0.3u to 6u/0.6u      2.91 mV         2.86 mV
   input NMOS (length, beta)                                             0.70, 0.37 mV
   latch NMOS                    2u/0.2u to 4u/0.3u      5.03 mV         1.71 mV
   latch PMOS                    2u/0.13u to 4u/0.2u     3.48 mV         0.77 mV
   latch PMOS length (2 nm)                                              0.85 mV
   reset PMOS                    0.4u to 0.6u                            0.22 mV
   ============================  ======================  ==============  ============

   The input capacitance sets the limit. Stage one's top plate holds 312.8 fF of MIM and 23 fF
   of wire, so the 3% that alpha1 allows is about 10.8 fF for every MOS device on it, and the
   comparator alone takes 9.4 fF in reset (AC run, 9.3 to 9.6 fF over the corners). A pair
   within 1.5 mV needs 13.5 um^2 a device, about 19 fF, and pushes CLKC to RDY past 3.1 ns at
   slow. The present sizes keep 9.4 fF and give 3.63 mV over 30 seeds (``make review``,
   typical, schematic), so 3 sigma plus 4 mV is 14.9 mV against the 16 mV that the amplifier's
   range leaves. CLKC to RDY with 1 mV in is now 2.12 to 2.63 ns at slow (2.56 to 2.63 ns at
   85 C with stage two's 0.55 V common mode), and both comparators draw 60.2 uW at typical with
   eleven decisions a period (comparator_decision deck, block runs).

Comparator sizing trials
   A PMOS that held the tail at VDD in reset cut the input capacitance only from 9.35 to
   9.09 fF, because the reset-state capacitance is overlap and depletion, not channel, so it
   was dropped. A 1 um tail lowered the latch's share by a quarter but cost 0.3 ns at slow. A
   6u/3u pair (18 um^2) decided low up to +11.4 mV with no mismatch, a systematic offset that
   looks like memory of earlier decisions, and took 3.22 ns; it was not pursued. PMOS latch
   devices of 0.3 um and 6 um latches each reached 2.8 ns at slow 85 C.

Latch resolving on its own
   With both inputs on one node the first cut's latch gave RDY 1.18 ns after the latch clock at
   slow 85 C, before the 1.69 ns timer, which points at an asymmetry of the output keepers. The
   timeout deck now reports the timer's own expiry (1.39 ns at slow -40 C, 1.69 ns at slow
   85 C after the latch clock) apart from RDY.

Comparator detection
   A low-threshold sense inverter tripped at 0.50 V at slow while a balanced latch sits at
   0.53 V. Differential detectors now fire only when one latch node is a threshold below the
   other, and they set OUTP and OUTN directly, so RDY trails the outputs by 44 ps or more. The
   settling delay differed by 130 ps between CLKC edges until the delay inverters got a PMOS to
   NMOS width ratio of 4.

Gain budgets
------------

The residue gain is G = alpha1 (Gm/Gm_r) (C_D/C_A2) (VDD/V_X), so every share below is a ratio
of like parts. The replica in window_gen is the amplifier's input stage, fold and cascodes at one
eighth of its current, on the amplifier's own bias lines (Gain falling with temperature, below).
The budgets come first, and the measured column names the run. The block runs are
tools/blocks.py at the nine points on the schematics; the total is the residue bench on the
extracted core with code 21.

Over process, voltage and temperature, after the trim at typical:

=====================================  =========  ==================================================
Share                                  Budget     Measured
=====================================  =========  ==================================================
trim step                              +-0.25%    steps of 0.2 to 0.5%, not monotonic
                                                  (layout_trim_steps in the pending list)
Gm/Gm_r                                +-0.8%     gm block run: 7.966 (slow 85 C) to 8.074 (fast
                                                  -40 and 27 C) against 8.030 at typical 27 C,
                                                  -0.8% to +0.5%
alpha1 and C_D/C_A2                    +-0.5%     the window bench's T I_diff/VDD moves +5.5%
                                                  at slow and -5.6% at fast with the MIM corner,
                                                  and C_A2 with it; on the extracted core the
                                                  timed nodes are about 70% MIM against 87%
                                                  on stage one's top plate
VDD/V_X and the detector               +-0.4%     V_X/VDD 0.04557 at every point
window edges, switch steps, settling   +-0.5%     T I_diff/VDD over temperature: typical +-0.2%,
                                                  fast +0.8%, slow -1.3% (window block run);
                                                  starving ratio 17.97 to 18.25 against 18
total                                  +-2.45%    residue bench, extracted: 7.845 (slow 85 C)
                                                  to 8.211 (slow -40 C), -2.1% to +2.5%
                                                  of 8.014 at typical 27 C (signoff sim)
=====================================  =========  ==================================================

Over mismatch the replica's pair is two 1u/0.3u fingers a side against a V_X of 55 mV, so its
offset (about 7 mV sigma) is the largest share by far, as in R16; the 30-sample figures are in
the pending list. The budget of the architecture (0.6% sigma) wants a replica matched by area,
which this design does not have yet.

Residue amplifier and window
----------------------------

Output drift and lost integration
   The fold and cascode nodes kept discharging into the outputs after the window (40 mV
   differential). The outputs now connect through transmission gates about 1 ns after the core
   turns on and are released the same delay after WIN falls, so the integration still lasts
   exactly the width of WIN on a settled core.

Turn-on kicks on the bias lines
   Switched current sources took gate charge from VBP (-7.7 mV), VBN and CMC. MOS capacitors
   switched on the same edge give it back, and the lines stay within 1 mV.

Trim plates outside the rails
   Floating half-step nodes reached -1.2 V. The half step is a series pair whose outer unit is
   shorted to the rail, and off plates are tied to their rail between conversions; every trim
   node stays within -0.093 V and VDD + 0.061 V at codes 0, 16 and 31.

Gain tracking over corners
   The first cut's replica follows the amplifier's Gm only in part, and with gm R/2 = 0.4 each
   difference reaches the gain at 71%. Its residue gain with code 19 spans 7.41 (fast 85 C) to
   8.93 (slow -40 C). Five small effects add up to the drift over temperature at typical: the
   switch step on TIMED1, the replica's diode loads, the fold nodes, the fold's current
   transfer and the output conductance. A long difference diode and the ramp switch under the
   cascode held typical within +0.8% and -1.3% in block runs but left fast 85 C at -3.2% and
   slow -40 C at +6.7%. Each attempt below is the residue bench at the nine points (signoff
   sim, schematic; the code 20 row is the whole CI run of commit 0f30e02). The window and
   replica that replaced them are under Gain falling with temperature.

   ==================================  ===================  ==================  ==========
   Attempt                             Gain, nine points    Worst deviation     Points met
   ==================================  ===================  ==================  ==========
   first cut, code 19                  7.41 to 8.93         4.7 mV              4 of 9
   first cut, code 20 (the design)     7.414 to 8.919       4.04 mV             4 of 9
   replica diode, ramp switch moved    typical +0.8/-1.3%,  not run             block runs
                                       slow -40 C +6.7%
   rebuilt, 4 uA fixed sink            7.37 to 8.53         17.9 mV (slow)      5 of 9
   rebuilt, 16 uA sink, reset fixes    7.47 to 8.70         6.5 mV              6 of 9
   rebuilt, PMOS inner tie, code 20    7.448 to 8.695       7.01 mV             5 of 9
   ==================================  ===================  ==================  ==========

Gain falling with temperature
   With code 24 trimmed at typical 27 C, the first cut's residue gain on the extracted core fell
   9.9% at typical, 11.5% at slow and 8.8% at fast from -40 to 85 C (7.209 to 8.419 over the nine
   points), and 7.359 at fast 1.08 V 85 C. With one bit of redundancy a gain error e moves the
   codes next to every stage-one threshold by about 32 e LSB, so the convert set came out 3.0 LSB
   off at slow 85 C, fast -40 C and fast 1.08 V 85 C, and 2.0 LSB at typical -40 and 85 C. The
   benches had judged the convert set only at slow -40 C and fast 1.32 V 85 C.

   Probes of the residue deck split the drift at typical into the amplifier's Gm against the
   replica's (-6.1% from -40 to 85 C) and the window's T I_diff/VDD (-3.6%). The replica's pair
   with its diode loads and the amplifier's pair into its fold differed in their drain voltages
   and in what the fold loses; two ideal pairs at the same densities tracked within 0.3%. In the
   window, the ramp switch sat above the cascode and the starving devices started up inside the
   window, the timed nodes were 45% MIM, and the falling ramp's capacitance moved with its MOS
   part. At the capacitor corners a timed node that is 45% MIM moves the gain by about 4% against
   stage two's array, which alpha1 (87% MIM) offsets only in part. At fast 1.08 V the replica's
   V_X of VDD/20 (54 to 66 mV) drove it further into its curve than the amplifier's 54 mV.

   The repair, each part measured before the next:

   * The replica is the amplifier's input stage, fold, fold switch and PMOS cascodes at one
     eighth of its current, on VBP, VBPC and VBNC, which window_gen now takes as ports. The P
     side's cascode current is mirrored, cascoded, off the N side, and the difference goes
     straight into the NMOS starving reference. In the gm block run Gm/Gm_r then holds within
     -0.8% and +0.5% at the nine points, against about 6% before.
   * V_X is VDD/22 (55 mV at 1.2 V), the amplifier's largest input at the end points.
   * The amplifier's tail is 32 uA (Gm up 17%, so the window is shorter at slow), and its fold
     sources carry 24 uA above the tail, so that neither the amplifier's cascodes nor the
     replica's run out of current at the end points. With 16 uA the replica's cascode at fast
     -40 C was nearly off and Gm/Gm_r rose 6%.
   * The inner-node switches are four times wider. The signal current through them before
     CONNECT leaves i R on the inner nodes, which CONNECT adds to the integration: at 3 um they
     added 4% of gain at slow -40 C and 2% at typical.
   * C_D is 33 units of 2 um by 2 um, so the timed nodes are about 70% MIM with their drawn
     wiring (77 and 67 fF) and the ramps carry 42 uA from eighteen reference units.
   * Each starving current flows all the time, through an idle path while its ramp is off, and
     is steered into the timed node from the start of the ramp until its detector has fired.
     Started inside the window, the cascode and starving nodes took about 0.8 ns to settle and
     the mean ramp current was 85% of its steady value. Run on to the rail, the ramp emptied the
     cascode and kicked the held line by a charge that took about 300 ns to return, so the
     window shrank 20 ps a conversion.
   * The starving references are cascoded on VBNC and VBPC at the densities those lines are made
     for, with 1 um cascodes: at 0.5 um the cascodes' drain voltages moved their sources through
     DIBL by 15 mV and the NMOS ratio by 1.8% at fast 85 C.
   * The start delay is built from the detection paths' cells (detector, inverters, 97 fF MIM
     loads). A chain of minimum inverters took 0.65 ns longer than detection at slow, drawn.

   ========================================  =====================  =================  ========
   Attempt (extracted, scratch probes of     Gain over the nine     fast 1.08 V 85 C   Spread
   the residue deck at code 24)              points                                    
   ========================================  =====================  =================  ========
   first cut (CI run of 937cfb3)             7.209 to 8.419         7.359              +-7.7%
   replica with fold, steered ramps          8.373 to 8.750         8.371              +-2.2%
   and the ramps stopped at detection,       8.903 to 9.551         8.834              +-3.9%
   gated by added logic and a copied chain
   and the start by START, the stop by a     8.406 to 8.806         8.382              +-2.5%
   second switch, 97 fF start delay
   the design, code 21 (signoff sim;         7.845 to 8.211         7.868              -2.1%, +2.5%
   fast 1.08 V 85 C from make crossed)
   ========================================  =====================  =================  ========

   What is left is the slow corner's fall over temperature, about 4.5% from -40 to 85 C. At
   ss, 1.08 V and -40 C the detectors' inverters are near weak inversion at their trip point,
   and the time they take to resolve a slow ramp does not scale with the window. A copy of
   each gate in the start delay cancels only the gates. Tried on the schematic window bench
   and not kept: small replicas of the two ramps started at their detectors' trip point, held
   there by the detector itself (T I_diff/VDD still moved +1.8% and -2.0% from 27 C to -40
   and 85 C at typical, and a detector held at its trip point draws tens of uA), and class-A
   and Schmitt detectors (the detection took 21% to 51% of the window). Five inverter
   detector sizes gave detection delays of 5% to 26% of the window over the corners.

   ====================================================  ========================  ========
   Run (extracted unless named)                          Result                    CPU s
   ====================================================  ========================  ========
   convert at fast 1.08 V 85 C, first cut                3.0 LSB                   1078
   convert at typical -40 C and 85 C, fast -40 C,        2.0, 2.0 and 3.0 LSB      1054 to
   first cut                                                                       1198
   gm block runs at eleven points, each attempt          Gm/Gm_r                   about 10
   residue deck probes at eleven points, each attempt    table above               about 1500
   convert at the eight points, the design               0.3 to 1.3 LSB            1270 to
                                                                                   1507
   ramp at slow 1.08 V 85 C, the design                  0.50 LSB                  5184
   ramp at fast 1.08 V 85 C, the design                  0.50 LSB                  5314
   trim at typical 27 C, the design                      code 21: 7.965, 8.014     640
                                                         and 8.047 at 20 to 22
   power at typical 27 C, the design                     0.669 mW                  1283
   sleep at fast 85 C, the design                        4.03 uA                   264
   ====================================================  ========================  ========

   The CPU figures are ngspice's analysis time, or the user time of the command, with up to
   eight of our runs on the 8 cores for the first cut and up to seventeen ngspice runs for the
   design.

Crossed corners
   The locked corners pair slow devices with low supply and cold, and fast devices with high
   supply and hot. ``make crossed`` runs each block's shortest bench (residue bench, cmfb
   bench, hold droop of the bias block) at four crossings the specification's ranges allow:
   ss at 1.32 V and -40 C, ff at 1.08 V and 85 C, ss with bcs passives at -40 C and ff with
   wcs passives at 85 C. Every block works there. The residue gain with code 19 is 8.505,
   7.153, 8.579 and 7.843, so it misses the specification's 7.76 to 8.24 at three of the four,
   the worst at ff and 1.08 V, 3.5% below the 7.41 of the fast corner at 1.32 V. Deviation is
   2.1 to 3.3 mV, the common-mode loop keeps 89 to 102 degrees and the held lines move under
   0.07 mV in 20 us (schematic). On the extracted core with code 24 and the 47 ns deck (make
   crossed on commit 937cfb3, 616 CPU-s for the twelve runs, three at a time) the gain is
   8.286, 7.359, 8.217 and 7.700, inside only with the bcs passives, within 2.37 to 3.51 mV,
   with 92.0 to 108.4 degrees and under 0.08 mV of droop, and the convert set came out 3.0 LSB
   off at fast 1.08 V 85 C. With the repair under Gain falling with temperature and code 21
   (make crossed on the netlists of this repair, 850 CPU-s) the gain is 7.927, 7.868, 8.201 and
   8.047, inside at all four, within 0.67 to 4.85 mV of the line, with 90.8 to 96.9 degrees
   and under 0.08 mV of droop in 20 us; the convert set at fast 1.08 V 85 C is 0.7 LSB off.
   With the inner hold during RST2 (make crossed on the netlists of ea6da19, twelve runs in
   about 4 minutes of wall time on the 8 cores) the gain is 7.931, 7.846, 8.205 and 8.051,
   within 0.49 to 4.53 mV, with 90.5 to 96.9 degrees and under 0.08 mV of droop.

Rebuilt amplifier and window
   The amplifier and window were rebuilt to the degeneration rule: a 40u/0.5u pair at 150 uA a
   side with 3.06 kohm between the sources (gm R/2 = 3.2), and a replica of 32u/2u devices at
   30 uA a side with five times the resistance (N = 5), V_X = 0.175 VDD around 0.6 VDD, loads
   of 128u/4u and C_D of 72 units. Its last version gave typical 8.223, 8.017 and 7.767, slow
   8.702, 8.207 and 7.880, fast 7.806, 7.732 and 7.470 at -40, 27 and 85 C, at most 6.5 mV of
   deviation, 79 to 87 degrees of common-mode phase margin, and 7.556 to 8.468 over the 30
   mismatch samples with at most 4.9 mV of deviation (signoff sim, schematic). The gain still
   falls with temperature at every corner by 4 to 9% over the range. The block runs hold only
   part of it: Gm/Gm_r moves +0.67% to -1.69%, T I_diff/(VDD C_A2) +3.51% to -1.40%, and the
   MOS capacitance on TIMED1 and TIMED2 reaches 11.7% of C_D at fast, where the detectors add
   Miller capacitance near their trip point. About 3% at slow is not explained yet. The notes
   below are the failures met on the way.

Memory of the rebuilt amplifier
   The rebuilt amplifier passed the residue bench, but the channel's ramp at typical came out
   10 to 16 LSB off at both ends (signoff sim of the ramp, 4104 CPU-s, schematic). Probing six
   conversions showed why: stage one's residue on the top plates before the window was right
   in the first conversion (+9.90 mV for +0.3 V) and 7 mV off in the next one with the same
   input (+2.57 mV), so each sample carried a few millivolts of the conversion before it. The
   first cut's amplifier gives +10.82, +10.81 and +10.81 mV in the same run. The residue bench
   had missed it because it holds RST2 high from the end of each integration to the next GO,
   which resets the amplifier's inner nodes before every sample, while the control raised RST2
   only at the sampling edge. A tie between the two inner nodes while the core is off and
   released cut the error only to 6.7 mV, and the input pair's floating source and drain nodes
   (5.5 times the first cut's gate area) were the next suspects. The cause and the fix are under
   Inner tie of the rebuilt amplifier. The blocks with that fix were kept as a patch in
   doc/attempts until the repair under Gain falling with temperature replaced them; the patch
   is in commit 3129b39.

Inner tie of the rebuilt amplifier
   The memory came through the pair's drains, not its sources. After DONE, stage one's code is
   cleared, and until ARM the top plates carry the uncoded input (-232 mV for +0.3 V). The tails
   are off and the pair's sources float at about 0.59 V, so the side with the higher gate
   conducts and pulls its fold node, and through the fold switch its inner node, towards them.
   After a +0.3 V conversion the two sides were 41 mV apart at the next sampling edge, and 35 mV
   the other way after -0.3 V. PHI then steps both nodes onto VCM2 just after the sampling edge,
   and that difference reaches the floating top plates through the pair's drain capacitance. The
   inner tie was meant to remove it, but once the outputs are released the fold and inner nodes
   sit at 0.89 V, where the tie's 1u/0.13u NMOS has 19 Mohm. A PMOS of the same size has
   3.5 kohm there and 41 kohm at VCM2 (operating points at typical). The sources play no part,
   and at every WIN they are within 0.004 mV of each other.

   In the attempt the tie is now that PMOS, driven by ON. Its old gate, the NOR of CONNECT and
   ON, was the complement of ON, since ON already covers CONNECT, so the NOR is gone. The two sides now meet
   within 1 uV at every sampling edge. The table gives stage one's residue on the top plates as
   WIN rises, from channel probes of six conversions (typical 27 C, schematic). The first cut
   runs with its own 36 C_D units and code 20, the rebuilt blocks with 72 units and code 19.

   ===================================  ==============================================  ======
   Amplifier                            Residue (mV) for +0.3, +0.3, +0.3, -0.3,        CPU s
                                        +0.3 and +0.3 V
   ===================================  ==============================================  ======
   first cut                            +10.822, +10.816, +10.816, -10.824, +10.823,    289
                                        +10.816
   rebuilt, no tie                      +9.900, +8.486, +8.305, -10.956, +10.537,       316
                                        +8.627
   rebuilt, NMOS tie (the attempt)      +9.897, +7.984, +7.857, -11.386, +11.020,       305
                                        +8.171
   rebuilt, PMOS tie                    +9.635, +9.620, +9.618, -9.622, +9.620, +9.610  383
   ===================================  ==============================================  ======

   With the NMOS tie the same probe converted +0.3 V to 666, 666, 664 and 666 and -0.3 V to
   359, where the first cut and the PMOS tie give 665 and 358 every time. The NMOS tie left the
   sides 41 mV apart where no tie left 29 to 34 mV, so it did not help. These probes give
   smaller errors than the figures under Memory of the rebuilt amplifier (1.4 mV in the second
   conversion without a tie, not 7.3 mV), and the difference was not traced. A PMOS between the
   two fold nodes beside the NMOS tie also removed the memory (+9.579 to +9.594 mV, 373 CPU-s),
   but it left the NMOS tie in place doing nothing. The rebuilt pair's gate capacitance lowers
   stage one's residue by 11% against the first cut, which C_D and the trim take up. At slow
   -40 C with code 20 the same probe read +9.910, +9.911, -9.917, +9.915 and +9.908 mV from the
   second conversion on (346 CPU-s). Its first conversion after the operating point read
   +7.894 mV and gave code 664, which was not traced. The convert set skips its first two
   conversions.

   The channel's configuration still names the first cut's drawn core, so the figures below are
   all on the schematics (``signoff sim --schematic``) and the rebuilt blocks still have to be
   drawn. tools/layout_core.py cannot place the rebuilt amplifier yet, because XMSRCP's 182
   fingers do not split into its six pieces, and with the patch applied three of the layout
   tests fail for that reason. The trim search at typical 27 C ran codes 18 to 21 (7.926,
   7.960, 7.992 and 8.027) and picked code 20, which the patch carries.

   ============  ======================  ==========
   Point         Gain, deviation         cmfb
   ============  ======================  ==========
   typical -40   8.193, 5.42 mV          86.0 deg
   typical 27    7.992, 4.98 mV          86.4 deg
   typical 85    7.749, 4.52 mV          86.8 deg
   slow -40      8.695, 5.35 mV          80.1 deg
   slow 27       8.194, 3.28 mV          83.9 deg
   slow 85       7.871, 2.67 mV          85.3 deg
   fast -40      7.771, 7.01 mV          86.6 deg
   fast 27       7.700, 6.09 mV          86.7 deg
   fast 85       7.448, 5.31 mV          87.3 deg
   ============  ======================  ==========

   Five of the nine points are within 7.76 to 8.24. The convert set at typical 27 C gave every
   code equal to its ideal code (0.3 LSB, the quantisation of the +-0.4 V inputs), with 25.13 ns
   of margin to the next sample, and +-0.4 V gave the same codes early and late in the set.

   ===================================================  =====================  ======
   Run (signoff sim, schematic)                         Result                 CPU s
   ===================================================  =====================  ======
   trim at typical 27 C, two codes at a time            code 20                615
   residue and cmfb at the nine points, two at a time   table above            1371
   convert at typical 27 C                              0.3 LSB, 25.13 ns      1136
   ===================================================  =====================  ======

   The CPU figures are the user time of each command, or of ngspice for the probes, with the
   continuous-integration runs sharing the machine.

Residue bench timing
   Driving the residue bench's RST2 only from the sampling edge to GO, as the control then did,
   gave the first cut 9.90 with 69 mV of deviation at slow -40 C and 8.68 with 25 mV at slow
   27 C (signoff sim of the residue bench at the nine points, schematic), where the bench as it
   stands reads 8.93 and under 5 mV. The bench's GO comes 4 ns after the sample, against about
   14 ns of stage-one search in the channel at slow, so RST2 then lasts only 4 ns and that
   version was harsher than the channel, not closer to it. Since the control raises RST2 at
   stage two's last decision (Stage two's reset in a burst), the bench's RST2, from its read to
   GO with stage two's code cleared as it rises, has the control's form, and its 14 ns are
   shorter than the channel's 17.9 to 22.3 ns at slow.

Fold loss over temperature
   The fold sources first sat at 0.13 to 0.2 V of Vds, so 11% of the signal current was lost
   in their output conductance, and the loss moved by 2.5% from 27 to 85 C while the replica
   has no fold. PMOS cascodes of 96u at 0.33 uA/um lower their Vsg and put the fold sources at
   VDD - 0.24 V, and the loss was then 5 to 7% and moved 0.6% over temperature.

Starving ratio
   A weak cascode-bias diode left the reference cascode in triode (Vds 0.04 V at 85 C), and the
   ratio of starving to difference current rose 5%. With XMNB at 1u/8u the ratio moved about
   0.1% over temperature at typical (window block run).

Charge kick on TIMED2
   With its switch at the source of an 80u x 4u starving device the PMOS ramp started with a
   260 mV kick on TIMED2. At 20u x 2u its drain capacitance was 3.3% of C_D over the ramp
   instead of 10%.

Replica headroom at slow
   With the replica's inputs at 0.575 VDD its tail sinks had only 0.125 V at 1.08 V, and the
   ratio of amplifier to replica Gm moved -3.4%. A centre of 0.6 VDD and wider loads brought it
   to -0.9%. The centre follows VDD, not VCM1, because window_gen has no VCM1 port.

Output common mode during the window
   With a fixed sink share of 4 uA the cascodes carried about 12 uA more than the sinks during
   the window, so the output common mode rose 50 to 65 mV at every corner. At slow 85 C the
   upper output reached 0.79 V under a fold node at 0.845 V, the PMOS cascode left saturation,
   and the residue bowed by 18 mV. With 16 uA a side the slow corner gave 1.9 to 6.5 mV. The excess appears only in the window: with the amplifier held on at DC the
   mismatch was -2.6 to +0.4 uA, and its mechanism has not been found.

VCM2 creep
   The same excess was returned to VCM2 at every stage-two reset, so VCM2 rose about 40 mV over
   the residue bench's seven cycles at slow 85 C. With the fixes it still rises about 17 mV
   over seven cycles at typical (scratch probes of the residue deck).

Integration before CONNECT
   The inner reset ended one delay stage before CONNECT, so the inner nodes integrated for 0.3
   to 0.4 ns on their own and added 1 to 2% of gain, more at slow. The reset was moved to run
   during PHI as well and to open two gate delays after CONNECT.

Operating point of a mismatch sample
   With the core off, the fold nodes, the pair's sources and the degeneration resistor formed
   an island reached only by leakage and the 10 Gohm shunt. Mismatch sample 2 then failed its
   operating point with gmin and source stepping. With each fold node tied to its inner node
   while the core is off all 30 samples converged.

Holds with the amplifier's gates
   The larger tails and sinks put more gate on VBN and VBP, and with the amplifier asleep as a
   load (amp2_droop deck) they drooped 1.93 and 1.99 mV in 20 us at fast 85 C, where the bias
   block alone showed under 0.1 mV. Holds of 3 and 6 units brought them to 1.42 and 1.49 mV. The inner reset's PMOS half at 0.13 um leaked 5.6 mV
   into VCM2 in 20 us, and at 0.3 um 1.04 mV. Note that the larger holds also raised the slow
   gains by 0.7 to 1.1%, so the bias lines move during the window. VBW stepped by -3.93 mV as
   HOLD opened, which came from the rebuilt window.

Window generator in power-down
   window_gen had no power-down input, so its replica, divider and mirrors drew 14.5 to 16 uA
   in power-down against the 5 uA row. With PD the divider, replica tails and reference
   branches are switched off, and the starving units run from three lines held on 8 pF each
   (STARVENH, CASCODENH, STARVEPH). The replica's own nodes are not held: 40 uV on REPD1 is
   0.1% of the window, and gate leakage at fast 85 C would move it by millivolts in 20 us.
   After a wake the held lines drive the window while the loop recovers, and a timer joins
   them to the loop again after 1.1 to 1.6 us. window_gen then draws 47 nA at typical and
   298 nA at fast 85 C asleep, 209 nA of it in its logic cells; the held lines droop 0.2 to
   1.4 mV in 20 us, and the first window after a wake is within 0.15% of the settled one (block
   runs at typical, slow -40 C and fast 85 C). The settled window grew by 0.15 to 0.49%, since
   the stiff held lines no longer carry the bias bounce of each cycle; the trim search still
   picks code 19.

Window generator from a cold start
   The timer first ran from the held PMOS line. From a cold start that line's capacitor to VDD
   lifts it to VDD, so the timer never ran, the lines never joined the loop, the first window
   never closed and the control waited for DONE until EN fell: the wake bench gave no code at
   any corner. The timer now runs from the loop's own PMOS bias, which also drifts towards VDD
   in sleep, so after a wake the timer waits for the loop as well. From a cold start at
   typical the lines join at 1.39 us and the first code comes at 2.2 us (scratch run of the
   wake deck).

Drawn core
----------

tools/layout_core.py draws residue_amp and window_gen with gdstk from the PDK's own device
PCells (run through KLayout by tools/layout_pcells.py). It reads the block's netlist, places
every device on a fixed plan of rows and wires it on tracks, and writes build/layout/CELL.gds
and doc/layout_CELL.png (``make layout``). Each row has one routing channel below it, and every
terminal drops into that channel: diffusion strips, ties and bottom plates on Metal2, gate bars
and top plates on Metal4. Each channel holds Metal3 tracks shared by left edge. A net that
reaches more than one channel gets a Metal4 trunk left of the rows, only as tall as its
channels, in lanes that are also shared by left edge. Sensitive nets (the amplifier's inputs,
sources, fold and output nodes, the timed nodes, the replica and the trim plates) get a track
and a lane with empty ones either side. There is no general router.

The matching is drawn on purpose. The amplifier's N half is the mirror image of its P half
about the block's vertical centre line. Each of its rows is placed from the outer edge to the
axis, and the twin of every piece is drawn reflected at the mirrored place, on its twin's
nets. The devices that join the two halves sit on the axis as their own mirror images: the
degeneration resistor lies on its side, and the fold switch takes its two sides down 0.35 um
outside its strips, so that each fold net's track stops short of the axis. The input pair is
split into eight pieces in the order ABBABAAB with a dummy at each end, which keeps one
centroid for both devices and makes every piece the mirror image of its twin. The tracks and
trunk lanes of each N net mirror those of its P twin, and a net that serves both halves has a
trunk on each side. Where a pair's terminals lie on both sides of the axis, as in the input
pair's row, each net is drawn in halves: the P net's left half shares a track with the N
net's right half, and the two halves of each net meet on a short link track of their own next
to the axis. The bias and common-mode lines take isolated tracks and lanes as the pairs do.
The control logic of the amplifier has rows of its own above. The replica pair is an ABBA row
with its eight degeneration units beside it, the same 1 um by 7 um rppd unit as the
amplifier's, and the rest of the replica (fold, cascodes, mirror) sits in the mixed rows. C_D of both ramps is one MIM array with a row of dummies above and below and a
dummy at each row end: whole rows of one ramp in the order ABBABAAB share one centroid, and the
two trim rows, each with its own plate switches, sit in the middle. Units of one net pair form
a bank under one TopMetal1 strip. The other transistors and the capacitors up to 40 um2 sit in
mixed rows in netlist order, a paragraph of the netlist to a row where it fits, NMOS and PMOS
apart within clusters of about 16 um so that neighbouring PMOS share a well. The paragraphs of
the start delay, both ramps, the trim gates and the window logic take the rows next to the
array. The hold capacitors and the divider are plain rows.

Magic's extraction (``signoff extract``) writes one transistor per finger and a coupling
capacitor between almost every pair of nets. tools/reduce_extracted.py merges fingers that share
every terminal into one device with ng fingers (keeping pre_layout = 0), merges parallel MIM
units, and moves couplings under 1 fF to ground on both of their nets. signoff/core.toml
simulates that netlist (``extracted``), and signoff checks it against the schematic. The
channel's benches in signoff/akipipe.toml simulate the same netlist since the put back (Put
back with the outputs apart). The channel's wire loads (Cw lines) sit on nets between blocks,
which are not drawn, so they stay. Figures below are scratch runs of the residue deck at typical 27 C on the
extracted core, or the window bench of signoff/core.toml, unless a run is named.

=====================================  ===============  ==================================
Figure (extracted)                      First plan       Layout with 20 C_D units
=====================================  ===============  ==================================
TIMED1 to VSS, TIMED1 to TIMED2         147 fF, 271 fF   54 fF, 3.5 fF
TIMED1 wire                             1276 um          539 um
SENSE1, the first detector's output     49 fF            7.6 fF
start delay chain, worst node           48 fF            12 fF
GO to WIN, typical and slow             16.9 ns (once)   2.26 ns and 3.99 ns
residue_amp and window_gen area         18,381 and       14,408 and 141,863 um2
                                        189,050 um2
=====================================  ===============  ==================================

Timed-node coupling in the first plan
   The first plan put devices in rows of one kind and every trunk at the block's edge. Magic
   gave 271 fF between TIMED1 and TIMED2, 147 fF from TIMED1 to VSS, 150 to 177 fF between the
   trim lines and 44 to 48 fF between neighbouring nodes of the start delay chain, against a
   C_D of about 85 fF. WIN then opened 16.9 ns after GO instead of 1.2 ns, and the residue gain
   read -0.019. The C_D units were interleaved unit by unit (78 fF between the timed nodes),
   every net that reached two rows ran to the edge, and each unit had its own top-plate wiring
   (about 1.3 fF a unit in a three-unit test cell, against 0.33 fF in a bank of nine). Whole
   rows of one ramp, banks, trunks only as tall as their channels, mixed rows with small
   capacitors beside their drivers, and the timing paragraphs next to the array gave the
   figures in the right-hand column. The window's wiring is still about 40% of C_D, so the
   schematic alone no longer predicts the gain (review_timed_node_capacitance).

C_D with the drawn wiring
   The extracted core with 36 units a side gave a gain of 10.2 at code 20 and bowed by 97 mV
   (stage two saturated), against 8.005 on the schematic. Every change of the plan moved the
   window by 5 to 20%, so C_D was set last, from the window bench and then the residue deck:
   with 20 units a side (rows of five) the window was 11.70 ns at typical, 12.44 ns at slow and
   10.92 ns at fast, inside the 12.5 ns of the timing budget, and code 7 gave 7.999 (8.004
   once DONE waits for the amplifier, below; 12.69 ns at slow once DONE's stages were drawn).
   The schematic with 20 units and no layout gives 4.63 at typical 27 C and 4.33 to 5.20 over
   the nine points (``make review``, schematic_gain, with code 7), so the wiring
   is about 42% of the timed nodes' capacitance. While the channel ran on the schematics
   (Offset of the drawn amplifier) the netlist kept 36 units and code 20; with the put back
   (Put back with the outputs apart) it had 20 units and code 24, and since the repair under
   Gain falling with temperature it has 33 units of 2 um by 2 um and code 21.

Stage two on a connected amplifier
   The first conversions on the extracted core came out 3.7 LSB high at +0.4 V and 5.7 LSB
   low at -0.4 V (function_typical 6.1 LSB, signoff sim of the convert bench at typical 27 C,
   1173 CPU-s), while the residue deck read 7.98. The drawn wiring slowed the amplifier's
   connect stages from 1.05 to 2.2 ns, so its outputs stayed connected, with the core still
   integrating, until 1.2 ns after stage two's first comparator clock (scratch channel probe).
   The residue deck never starts stage two, so it integrated on. Two connect stages instead of
   four released the outputs in time but left a 0.9 LSB offset and 7.2 mV of deviation, because
   the core had less time to settle. The amplifier keeps its four stages, and window_gen now
   passes FINISH to DONE through four stages of the same kind with the same capacitors, so DONE
   follows the amplifier's delay at every corner: the outputs are released 0.5 ns before stage
   two's first clock, the residue deck reads 8.004 with 2.85 mV at code 7 and an offset of
   -0.35 LSB, and the channel converts +-0.4 V within 0.7 LSB (scratch runs, extracted).

Offset of the drawn amplifier
   With the extracted core in the channel (C_D 20 units, code 7, DONE behind the amplifier's
   release) the convert set at typical 27 C came out 1.3 LSB off (signoff sim of the convert
   bench, 1211 CPU-s) and 1.12 LSB on a shorter set after the P and N halves of the amplifier
   were interleaved piece by piece (scratch run), against 0.3 LSB on the schematic. The
   negative inputs read one code low: the residue deck shows an offset of -0.35 LSB, and the
   two halves still carry unequal wiring (INP 6.3 fF against INN 4.4 fF, SOURCEP 27.5 fF
   against SOURCEN 21.5 fF). So the channel stays on the schematics, with the 36 C_D units and
   code 20 that they need, until the amplifier's halves are drawn as mirror images. The drawn
   blocks are still checked and simulated alone in signoff/core.toml, where the window with 36
   units is 15.5 to 18.4 ns long.

Mirror-image halves
   With the halves drawn as mirror images, each pair's total capacitance matches its twin's
   within 0.2 fF in the reduced extraction:

   ===================  ==================  ==================
   Pair (fF)            Interleaved         Mirrored
   ===================  ==================  ==================
   INP, INN             6.31, 4.38          8.53, 8.34
   SOURCEP, SOURCEN     27.52, 21.49        38.18, 38.09
   FOLDP, FOLDN         49.05, 49.35        58.57, 58.70
   INNERP, INNERN       43.50, 39.65        41.62, 41.62
   OUTP, OUTN           20.36, 23.59        19.45, 19.45
   SOURCEFP, SOURCEFN   30.92, 32.23        28.37, 28.37
   TAILP, TAILN         12.95, 12.84        9.49, 9.49
   CASCODEP, CASCODEN   13.54, 12.16        8.62, 8.62
   SINKP, SINKN         8.26, 8.42          6.05, 6.05
   ===================  ==================  ==================

   The residue deck on the extracted amplifier, with the schematic window generator at code 20
   and 36 units (typical 27 C, scratch runs), went from a gain of 7.694 with 2.63 mV of
   deviation to 7.668 with 4.08 mV. The end-point line now crosses zero residue 0.22 LSB low
   instead of 0.47 LSB, and the two integrations at +-12.5 mV are symmetric to 0.02 LSB
   instead of 0.45 LSB. Stage two's bit-6 step now grows by 1.5% over the six integrations,
   against 0.3% before, which bends the end-point line. The enables, the connect lines and
   HOLDINNER reach both sides of the block and carry more wiring (ON 153 fF, CONNECT 90 fF and
   HOLDINNER 78 fF, against 86, 65 and 7 fF). With their couplings left out of the netlist in a
   diagnostic run the step grew by only 0.5% and the gain read 7.778, but the points then
   scattered by 5.9 mV, so this deck with six integrations does not resolve offsets much below
   0.3 LSB. The convert set on the mirrored amplifier has not been run. The mirrored amplifier
   is 179 by 124 um (22,308 um2 against 14,408 um2), mostly for the second set of trunk lanes.

Put back on the mirrored amplifier
   With the mirrored amplifier, 20 C_D units a ramp and the channel on the extracted core, the
   trim search at typical 27 C picked code 7 (7.945, 8.009 and 7.917 at codes 6, 7 and 8).
   The residue deck then read the figures below. At slow its stage-two step moved from 372 to
   258 mV over the six integrations, because the drawn core's window and release outlast the
   deck's 37 ns cycle there (GO to WIN alone is 3.99 ns drawn at slow against 1.17 ns on the
   schematic at typical). With the cycle stretched to 47 ns in a scratch copy of the deck, the
   step held within 0.2 mV and slow read 7.068 with 2.38 mV at 85 C and 7.496 with 2.07 mV at
   27 C.

   ==================  ====================  ====================  ====================
   Point (extracted)   -40 C                 27 C                  85 C
   ==================  ====================  ====================  ====================
   typical             8.326, 5.71 mV        8.009, 6.71 mV        7.654, 8.60 mV
   slow                7.677, 23.65 mV       7.212, 50.84 mV       6.673, 76.49 mV
   fast                8.418, 7.26 mV        8.108, 6.85 mV        7.700, 6.20 mV
   ==================  ====================  ====================  ====================

   The common-mode loop kept 91.0 to 131.2 degrees. The convert set at typical came out 1.1 LSB
   off (-0.95 V gave code 24, +0.98 mV gave 513, and +-0.4 V were 0.7 LSB off late in the set,
   0.3 LSB early), with 20.54 ns of margin against 22.91 ns on the schematic. So the channel
   stayed on the schematics: function_typical and residue_linearity would have failed on the
   extracted core, and residue_gain spread wider than on the schematic (6.67 to 8.42 against
   7.41 to 8.92, both outside 7.76 to 8.24). The change was kept as a patch in doc/attempts
   until it went in with the outputs apart (below).

   ===================================================  ====================  ======
   Run (extracted core, signoff sim)                    Result                CPU s
   ===================================================  ====================  ======
   trim at typical, three codes side by side            code 7                364
   residue and cmfb at the nine points, four at a time  table above           976
   residue at slow 85 and 27 C, 47 ns cycle (scratch)   7.068 and 7.496       216
   convert at typical, first form of the shell          998 repeated          1030
   convert at typical, this shell                       1.1 LSB               894
   ===================================================  ====================  ======

   The CPU figures are the user time of each command, with up to seven of our ngspice
   processes on the 8 cores.

   With the 47 ns cycle at every point, the extracted core's gain spreads about as widely as
   the schematic's, but the other way round over process: slow now reads lowest and fast
   highest, because the drawn wiring is about 42% of the timed nodes' capacitance and is metal,
   which follows neither the MIM nor the MOS corner. Temperature moves both by 9 to 14% from
   -40 to 85 C. The deviation stays within 1.43 to 7.41 mV. The schematic column is the CI runs
   of c9b2b6e and d3ea146, which agree to the fourth digit (36 units, code 20, 37 ns cycle), and
   the extracted one a scratch run with the stretched deck (20 units, code 7).

   ============  ======================  ======================
   Point         Schematic               Extracted
   ============  ======================  ======================
   typical -40   8.360                   8.236
   typical 27    8.003                   7.865
   typical 85    7.598                   7.444
   slow -40      8.918                   7.983
   slow 27       8.209                   7.496
   slow 85       7.668                   7.068
   fast -40      8.109                   8.388
   fast 27       7.819                   8.072
   fast 85       7.412                   7.654
   ============  ======================  ======================

   The stretched cycle reads 7.865 at typical where the 37 ns one read 8.009 on the same
   netlist, so the trim has to be made again with the longer cycle.
   The convert set on the extracted core came out 1.3 LSB off at slow -40 C, with 12.16 ns of
   margin to the next sample, and 4.0 LSB off at slow 85 C, either side of the stage-one
   threshold at 0.5 V where a gain of 7.07 puts the codes apart, with 8.01 ns of margin. The
   CI run of c9b2b6e gave 3.3 LSB and 15.20 ns at slow -40 C and 11.35 ns at slow 85 C on the
   schematic. These three convert runs at slow (signoff sim, 2511 CPU-s) and the nine points
   with the stretched deck (901 CPU-s) are user times of the command.

Outputs after release
   On the extracted core the released outputs kept moving: at typical 27 C the stage-two value
   fell from 356.6 to 352.3 mV in the 2 ns after release and on by 0.5 mV a nanosecond, the
   drift taking the sign of the residue. After release the core is off, the fold nodes empty
   through the PMOS cascodes, and the inner nodes rise about 200 mV. In the layout each inner
   node's track ran beside its output's track for 52 and 60 um at 0.99 um, 8.7 fF a side, and
   the inner node's drops beside the output's. With those two couplings deleted from the
   netlist the output stayed at 352.3 mV from 1 to 3 ns after release. This is why the 37 ns
   deck (read 4 ns after release) gave 8.009 where the 47 ns one gave 7.865 on the same
   netlist, and it is a likely part of the history dependence of the convert set. The outputs
   now take the quiet track nearest their row (NEAR_ROW in tools/layout_core.py), with the
   bias lines between them and the inner nodes and their drops short: 2.8 fF a side, and the
   value falls 1.2 mV in the 2 ns after release and 0.6 mV in the next 3 ns. On the 37 ns deck
   the deviation went from 6.71 to 2.73 mV. Holding the inner nodes on VCM2 after release also
   stopped the drift in a probe (an ideal switch from the deck), but it kicked the output by
   2.3% as it closed and would hold the inner nodes on VCM2 in power-down too, where they
   leak into that hold, so the layout carries the fix.

Residue memory on the drawn core
   With the residues in alternating full-scale steps (+62.5, -62.5, +37.5, -37.5, +12.5 and
   -12.5 mV, warm-up at +62.5 mV) the residue deck read 10.71 mV from the end-point line at
   fast -40 C, 9.24 and 7.71 mV at fast 27 and 85 C, and 0.94 to 4.79 mV at typical and slow
   (signoff sim of the residue_alternating bench at the nine points, extracted core, code 21,
   about 390 CPU-s a run beside seven others, reltol 1e-4). The residue bench steps its
   residues upward by 25 mV, so what one integration leaves to the next read there as gain.
   After release the inner nodes kept the residue's level until the core turned on for the
   next window, when the inner hold returned them to VCM2. RST2 had released stage two's top
   plates at GO by then, and each output's drawn track couples 2.6 fF to its inner node, so
   the floating top plates followed the return and the integration kept that step. Three
   attempts followed; the third is the design.

   Inner hold during PHI (attempt 1). The hold's gate became an AOI of CONNECT, COREB and PHIB,
   so that the inner nodes also return to VCM2 while PHI, which is RST2, holds stage two; PHI
   is low in power-down. The table gives gain and deviation in stage-two units (signoff sim of
   the residue_alternating and residue benches at the nine points, extracted core, code 21).

   ===========  =======================  =======================  =======================
   Point        Alternating, the design  Alternating, attempt 1   Ascending, attempt 1
   ===========  =======================  =======================  =======================
   typical -40  8.048, 1.59 mV           8.033, 0.67 mV           8.032, 0.55 mV
   typical 27   8.022, 1.19 mV           8.013, 0.72 mV           8.012, 0.35 mV
   typical 85   7.953, 0.94 mV           7.946, 0.72 mV           7.947, 0.49 mV
   slow -40     8.168, 4.79 mV           8.134, 4.87 mV           8.209, 4.60 mV
   slow 27      8.036, 2.09 mV           8.011, 1.73 mV           8.018, 2.01 mV
   slow 85      7.847, 0.99 mV           7.849, 1.24 mV           7.848, 1.00 mV
   fast -40     8.097, 10.71 mV          8.080, 1.83 mV           8.077, 1.93 mV
   fast 27      8.134, 9.24 mV           8.122, 1.97 mV           8.123, 1.74 mV
   fast 85      8.113, 7.71 mV           8.088, 1.80 mV           8.090, 1.57 mV
   ===========  =======================  =======================  =======================

   With attempt 1 every residue at fast -40 C landed within 0.2 mV of where it lands in the
   ascending order, and two other orders, +62.5, -62.5, +12.5, -37.5, +37.5, -12.5 and -62.5,
   +62.5, -12.5, +37.5, -37.5, +12.5 mV, gave 1.79 mV each (scratch runs of the residue deck,
   391 and 374 CPU-s). The mismatch samples at typical 27 C gave 5.871 to 10.902 and 0.30 to
   2.64 mV over the 29 that ran (sample 2's operating point failed, and sample 4 ran), the
   crossed corners 7.941, 7.852, 8.189 and 8.061 within 0.45 to 4.60 mV (make crossed, 1555
   CPU-s), and the convert set at slow 85 C 1.0 LSB with 5.15 ns of margin against 5.28 ns
   (signoff sim, 2733 CPU-s). The CI run of ff73432, which holds attempt 1, then stopped the
   convert set at slow -40 C at its operating point: dynamic gmin, true gmin and source
   stepping all failed ("Timestep too small; initial timepoint"), with the amplifier's
   degeneration resistor far past its vmax. With the design's amplifier the same deck reaches
   its operating point only by source stepping, after both gmin methods fail (signoff sim of
   both, stopped after the operating point), so the channel's operating point at slow -40 C is
   marginal in both and attempt 1 tipped it. Attempt 1 was taken out (cac28d0); its blocks are
   in commit ff73432.

   Inner nodes nearest the row (attempt 2). The layout took the coupling out instead: in each
   amplifier channel the inner node's track lay nearest the row, the longest bias line below
   it and the output below that, so that no inner-node drop crossed an output track; both
   output switches sat in one row, so each output reached one channel and needed no trunk;
   and those switches took their two sides down 2 um outside their strips. Magic's extraction
   gave 0.78 fF from OUTP to INNERP (2.61 fF in the design) and 0.09 fF to HOLDINNER (2.63
   fF); DRC clean, LVS match. The memory went: the alternating order read 0.37 to 3.21 mV at
   the nine points. The gain did not stay: the trim search at typical 27 C picked code 24
   (codes 20 to 25 gave 7.891, 7.940, 7.972, 8.014, 8.010 and 8.062), and with it the residue
   bench read 7.906 to 8.301, slow -40 C at 8.301 above 8.24. Against typical, slow rose 0.8 to
   1.1% and fast fell up to 0.3%. On the design's netlist with the two OUTP-to-INNERP couplings
   deleted, fast -40 C read 8.009 and 5.59 mV in the alternating order where the design read
   8.097 and 10.71 mV, and with the two couplings to HOLDINNER deleted instead 8.082 and
   10.53 mV. So the coupling also carries the inner nodes' drift between release and the read
   into the read value, more at slow, and the gain's spread over the corners counts on it.
   Attempt 2 is in commit cf946dc, reverted by the next.

   =====================================================  ===============================  ======
   Run (attempt 2, signoff sim, extracted core)           Result                           s each
   =====================================================  ===============================  ======
   residue_alternating at fast -40 C, code 21             7.950, 2.88 mV                   143
   trim at typical 27 C, codes 20 to 25                   code 24                          88-99
   residue and residue_alternating, nine points, code 24  7.906 to 8.301; 0.37 to 3.21 mV  93-131
   design's netlist less one coupling, fast -40 C (two)   8.009, 5.59 mV; 8.082, 10.53 mV  94-95
   =====================================================  ===============================  ======

   The seconds are the wall time of each one-thread ngspice run, up to eight at a time on the
   8 cores, taken from its files' times. The residue bench at fast -40 C ran its 30 samples as
   well in that session (5.619 to 11.668 at code 21).

   Inner hold during PHI on the present decks (attempt 3, the design). The inner hold is the
   AOI of attempt 1 again. Since 0dc87e4 the channel decks run at reltol 3e-4, and with them
   every channel deck of the sign-off reaches its operating point with the AOI: the convert set
   at its eight points, the ramp's four segments at typical, slow and fast, power and sleep
   (signoff sim of each, stopped once the operating point was printed; the wake deck starts
   from its initial conditions). The convert set at typical 27 C, slow -40 C and fast -40 C and
   three ramp segments reach it only by source stepping, after both gmin methods fail, as the
   design's convert set at slow -40 C did. The first CI run of the attempt (3aa846c, stopped
   after 35 minutes) showed that the residue decks' KLU did not serve it (Simulation time);
   without KLU, the CI run of ea6da19 on a clean clone gave, on the extracted core with
   code 21:

   ============  =======================  =======================  =====================
   Point         Alternating, attempt 3   Ascending, attempt 3     Ascending, the design
                                                                   before (89ab8cc)
   ============  =======================  =======================  =====================
   typical -40   8.027, 0.73 mV           8.025, 0.35 mV           8.029
   typical 27    8.009, 0.60 mV           8.007, 0.50 mV           8.014
   typical 85    7.942, 0.61 mV           7.940, 0.81 mV           7.952
   slow -40      8.144, 5.13 mV           8.213, 4.27 mV           8.211
   slow 27       8.016, 1.86 mV           8.021, 2.10 mV           8.028
   slow 85       7.840, 1.15 mV           7.841, 1.02 mV           7.845
   fast -40      8.074, 2.06 mV           8.071, 2.09 mV           8.025
   fast 27       8.110, 1.95 mV           8.110, 1.85 mV           8.083
   fast 85       8.079, 1.91 mV           8.079, 1.88 mV           8.071
   ============  =======================  =======================  =====================

   The trim search still picks code 21 (7.959, 8.007 and 8.038 at codes 20, 21 and 22). The
   mismatch samples give 5.874 to 10.898 with 0.35 to 2.52 mV, 5 of 30 inside (5.481 to
   12.196, 4 inside, before); sample 29 reached its operating point only by ngspice's
   transient fallback after both gmin methods and source stepping failed, which signoff notes.
   The convert set is 0.3 to 1.3 LSB off at the seven points and 0.7 LSB at fast 1.08 V 85 C,
   with 5.20 ns of margin at slow 85 C (5.30 ns before) and 10.81 ns at slow -40 C; the ramp is
   0.50 LSB at each corner, wake 162.9 to 181.4 ns, power 0.671 mW and sleep 4.04 uA. What is
   left at slow -40 C is stage two's own reset in the residue deck, below.

   At slow -40 C a second, smaller step comes from stage two. Its top-plate reset (7.8 kohm a
   side there) settles with about 2.5 ns, so at GO, after 14 ns of RST2, stage two still holds
   0.3 to 2.9 mV of differential from its last level, where fast leaves under 0.01 mV (probes
   of the residue deck with attempt 1 at slow and fast -40 C). Stage one's residue on its top
   plates before WIN was the same in every order within 3 uV. With attempt 1 and the residues
   alternating from -62.5 mV the deck read 7.82 mV from the line at slow -40 C (scratch run,
   362 CPU-s); a 3u/0.13u PMOS between stage two's top plates during RST2, tried in a copy of
   cdac2, cut the differential left at GO about three times and that figure to 5.01 mV
   (339 CPU-s). It is not built: in the channel RST2 now lasts from stage two's last decision
   to GO (Stage two's reset in a burst).

   Six residues of the residue bench and eleven in 12.5 mV steps read 8.014 and 8.010 at
   typical 27 C with the design, and 8.012 and 8.007 with attempt 1 (scratch runs, 612 and
   646 CPU-s for eleven).

Stage two's reset in a burst
   The control raised RST2 only from the sampling edge to GO, 11.0 ns at slow -40 C. At
   RST2's rise it clears stage two's code, and the bottom plates returning put about the last
   residue back on the top plates, which the reset switches, 7.8 kohm a side there, had not
   taken down by GO. Read in place in
   the whole channel (residue_channel bench: one input at 0 V, then 0.3725, 0.3765, 0.3775 and
   0.3735 V four times, the last eight integrations judged; stage one's residue on cdac1's top
   plates 0.2 ns before WIN, stage two's on cdac2's at its first decision, scaled by its bit-6
   step), the design read 22.04 mV from the end-point line at slow -40 C, and stage two's top
   plates held 2.8 to 9.8 mV of the last residue's sign 0.1 ns before WIN, growing through the
   burst as VCM2 crept (signoff sim, extracted core, code 21, 1119 s of ngspice time beside one
   other run). The residue benches hold RST2 for 14 ns before each GO and clear the same bit-6
   step every cycle, so what they carry over is an offset that the end-point line takes out,
   and the channel benches judge codes, which the redundancy keeps within 1 to 2 LSB.

   The control now raises RST2 at stage two's last decision, with DVALID, and holds it to GO:
   the code is cleared there, so the residue returns to the top plates while stage one samples
   and searches, and the reset has 22.3 ns at slow -40 C and 17.9 ns at slow 85 C where it had
   11.0 and 11.8 ns (probes of RST2 in the residue_channel deck, four conversions, 279 and
   220 s). DVALID keeps its own clear at the sampling edge. After a wake the first conversion
   has RST2 from its sampling edge only, as before. The residue_channel bench then reads
   0.50 mV at slow -40 C, with at most 0.11 mV left on stage two's top plates before WIN,
   and 0.15, 0.27 and 0.82 mV at typical 27 C, fast -40 C and fast 85 C, each under 0.006 mV
   before WIN (signoff sim, extracted core, code 21, 1134 s at slow -40 C). Through a burst of
   81 conversions at slow -40 C (the four inputs 20 times, scratch copy of the deck, 6386 s)
   VCM2 at the sampling edges went from 0.550 to 0.579 V and levelled off, what stage two kept before WIN grew to
   0.66 mV and levelled off with it, and the last eight integrations read 1.81 mV. The residue
   benches drive RST2 themselves, from their read to GO, and are unchanged. Wider reset
   switches with a driver of their own were the other way; they add capacitance to stage two's
   top plates, which lowers the gain, and slow 85 C sits nearest the lower limit (7.841
   against 7.76), where the longer RST2 costs only time that stage two already leaves. In the
   CI run of 7f06bca the convert set is 0.3 to 1.0 LSB off at the seven points (0.3 to 1.3
   before) and 1.0 LSB at fast 1.08 V 85 C (0.7), with 5.14 ns of margin at slow 85 C (5.20)
   and 10.82 ns at slow -40 C; the ramp is 0.50 LSB at each corner, wake 162.9 to 181.6 ns,
   power 0.663 mW and sleep 4.09 uA, and the residue rows are unchanged.

Residue cycle for the drawn core
   The residue deck's cycle is now 47 ns: it reads stage two 41 ns into the cycle, which leaves
   the drawn core at slow its 4.0 ns from GO to WIN, a window of up to 12.7 ns and about 3 ns
   of release. The deck costs about 27% more CPU than with 37 ns.

Put back with the outputs apart
   With the outputs apart and the 47 ns deck, the trim search at typical 27 C ran codes 6, 7
   and 8 (7.748, 7.808, 7.723), a scan ran 11, 16, 20 and 24 (7.886, 7.846, 7.920, 7.973), and
   the search from 24 ran 23 and 25 (8.072, 8.047) and kept 24. The steps are still compressed
   and not monotonic (Trim plates). The channel's benches have simulated the extracted
   residue_amp and window_gen (signoff/akipipe.toml, cell entries) since then, at that time with
   20 C_D units a ramp and code 24. The convert set at typical gave every code equal to its ideal code (0.3 LSB,
   the worst of them the +-0.4 V inputs at 0.3 LSB of quantisation), where the first put back
   gave 1.1 LSB, and +-0.4 V gave the same codes early and late in the set.

   ============  ======================  ======================  ======================
   Point         Schematic, code 20      Extracted, code 24      cmfb, extracted
   ============  ======================  ======================  ======================
   typical -40   8.360, 2.62 mV          8.346, 2.23 mV          95.1 deg
   typical 27    8.003, 2.26 mV          7.973, 1.49 mV          98.2 deg
   typical 85    7.598, 1.83 mV          7.557, 1.36 mV          102.5 deg
   slow -40      8.918, 4.11 mV          8.143, 2.03 mV          113.9 deg
   slow 27       8.209, 2.72 mV          7.648, 2.41 mV          122.3 deg
   slow 85       7.668, 3.22 mV          7.209, 2.54 mV          131.2 deg
   fast -40      8.109, 3.77 mV          8.419, 4.92 mV          91.0 deg
   fast 27       7.819, 2.94 mV          8.100, 3.88 mV          91.6 deg
   fast 85       7.412, 2.37 mV          7.681, 3.05 mV          91.6 deg
   ============  ======================  ======================  ======================

   The schematic column is the CI run of 0f30e02 (36 units, code 20, 37 ns deck), the extracted
   one the signoff sim run below (20 units, code 24, 47 ns deck). Over temperature the extracted
   gain still falls 9.9% at typical and 11.5% at slow from -40 to 85 C, so residue_gain stays
   open. At slow the convert set came out 1.3 LSB off at -40 C with 11.97 ns of margin, and
   3.0 LSB at 85 C with 7.73 ns (codes 3 apart either side of the stage-one thresholds at 0 and
   0.5 V, where the gain is 7.21). At typical 27 C the wake bench gave its first valid code at
   165.9 ns, the power bench 0.513 mW (0.302 mW of it the Liberty estimate of the logic, against
   0.300 mW in the CI run of 0f30e02, so the drawn core adds about 35 uW of switched wiring),
   and the sleep bench 1.16 uA.

   ====================================================  =====================  ======
   Run (signoff sim unless named, extracted)             Result                 CPU s
   ====================================================  =====================  ======
   residue at typical, 37 ns deck, first layout          8.009, 6.71 mV         139
   probes of the first integration, one of five runs     outputs after release  56
   residue at typical, 37 ns deck, outputs apart         7.850, 2.73 mV         --
   trim from code 7, three codes side by side            7                      364
   scan of codes 11, 16, 20 and 24, side by side         7.846 to 7.973         523
   trim from code 24, three codes side by side           24                     385
   residue and cmfb at the nine points, four at a time   table above            1186
   convert at typical 27 C                               0.3 LSB                1113
   wake, power and sleep at typical 27 C, three at once  165.9 ns, 0.513 mW     1570
   convert at slow -40 and 85 C, two at once             1.3 and 3.0 LSB        1903
   ====================================================  =====================  ======

   The CPU figures are the user time of each command; the run marked -- was not timed.

   The CI run of 937cfb3 gave the same nine points and the same convert figures. There the
   convert set was within 1.3 LSB at slow (-40 C) and 1.0 LSB at fast (85 C), the ramp within
   0.50 LSB at typical and slow and 1.50 LSB at fast, the 30 mismatch samples within 0.79 to
   7.65 mV of their lines (gain 5.953 to 12.324), and function_corners, ramp_corners and
   residue_linearity_mismatch are met on the extracted core.

Trim plates
   When the trim rows held more units than one row, the plates' wiring ran to switches in
   another row, and an open unit stayed on the timed node in series with that wiring: codes 21
   to 24 all gave 7.92 to 7.94. Each trim row now ends with its own plate switches, and the
   plate nets take isolated tracks. The steps are still compressed and not monotonic: codes 1,
   3, 5, 6, 7, 8, 11, 16 and 24 give 7.848, 7.944, 7.922, 7.941, 7.999, 7.914, 8.078, 8.037 and
   8.163, so the bit weights no longer double. The search now starts from the committed code
   and runs its neighbours side by side; on the extracted core it picked code 7. This stands in
   the pending list.

Fingers and pre_layout
   Magic's own netlist cost 49.3 CPU-s for an 80 ns window probe against 27.6 s on the
   schematic, and its 404 MOS lines were single fingers. The first reduced netlist dropped the
   transistors' pre_layout = 0, so the models added the overlap capacitance that the extraction
   already holds, and the window came out 4.4% long (11.80 against 11.30 ns). Keeping it gives
   11.299 ns against 11.300 ns at 26.6 CPU-s, so grounding the couplings under 1 fF costs no
   accuracy that the probe can see. The whole residue deck costs 114 to 139 CPU-s on the
   reduced netlist against 114.9 s on the schematic (several runs side by side).

Rules met on the way
   The PDK's multi-finger PCells draw bare poly fingers, so the script adds a poly bar with a
   contact on each finger, widened past the outer fingers so every contact sits on poly. Via
   pads are 0.29 by 0.5 um for the 0.144 um2 area rule. TopMetal1 is at least 1.64 um wide
   over small units. The NWell tie's PCell draws nBuLay, which the deck merges with the nBuLay
   it derives from a wide well into shapes under its width rule, so the tie is used without
   it. Every PMOS run has a well tie at both ends and one every 18 um, and substrate ties
   follow the same rule, for the 20 um latch-up rule. Wide devices are split into pieces of
   at most 24 um and long resistors into 48 um units in series.
