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

Simulation time
   The first sign-off convert run at typical (18 conversions, 1.07 us) took 1531 s of one core
   with seven other runs sharing the machine, about 24 CPU-minutes per microsecond; the same run
   at -40 C and 85 C took 1587 s and 1524 s. ngspice cuts trtol to 1 whenever XSPICE devices
   are present, and it takes the tran step as its largest step: a 20 ps step gave 8787 points
   for a four-integration residue run and 200 ps gives 3033, with the gain within 0.01 and the
   deviation within 0.04 mV (scratch runs, typical). ``set xtrtol=7`` restores the
   default step control and took a 45 ns channel run from 103 s to 75 s; reltol=1e-3 would
   have taken it to 52 s, but we keep 1e-4 for the sampled charges. The channel has about 650
   transistors and runs at about 27 CPU-minutes per microsecond of converting, so the 64-step
   ramp (4.2 us) cannot finish inside its 45-minute limit. The first sign-off convert run prints
   its own CPU time in its log.

   Four conversions at typical (270 ns, scratch runs sharing the machine) took 530 s with a
   100 ps largest step, 518 s with 500 ps and 514 s with 2 ns, with the same codes and DVALID
   within 0.03 ns: the busy stretches set the step, about 35 accepted points per nanosecond at
   four to five Newton iterations each, and loading the 650 PSP devices takes 450 of the 527 s.
   reltol=1e-3 ran the same four conversions in 219 s with the same codes, but DVALID came
   2.5 ns earlier, so 1e-4 stays. The ramp therefore needs about 100 CPU-minutes at each corner.
   Split into segments that run side by side it would need the whole machine for 40 minutes
   for its three corners alone, so the ramp rows stay open until the channel simulates faster.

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
   7.997 at code 19 and 8.020 at code 20 and picks 19, which is now the committed code
   (`signoff sim` of the trim bench at typical, schematic, 2026-12-20).

Short bursts and the holds
   A burst shorter than the settle count would never refresh the holds. When EN falls before
   the holds are fresh, the control stays up, finishes the count and keeps HOLD closed for two
   clocks before it powers down. The count is a thermometer code, so a few clocks with EN low
   resolve any power-up state, and no asynchronous path runs from the count back into the
   synchroniser.

Loop break for the cmfb bench
   signoff drops ``.if`` blocks from a cell's netlist, so a parameter that opened the
   common-mode loop gave two copies of the sense capacitors. The amplifier is now
   residue_amp_core, with the loop brought out as CMSENSE and CMC, wrapped by residue_amp,
   which ties them.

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
   Twenty seeds at typical with the kit's mismatch models give an input offset sigma of 5.3 mV
   against the 2 mV that the redundancy budget allows; the input pair alone gives 3.5 mV and
   the latch and reset devices about 4 mV. Reaching 2 mV needs about nine times the pair area
   and larger latch devices, which adds MOS capacitance to stage one's top plates and moves
   alpha1. This is open, with the 30-seed run of ``make review``.

Comparator detection
   A low-threshold sense inverter tripped at 0.50 V at slow while a balanced latch sits at
   0.53 V. Differential detectors now fire only when one latch node is a threshold below the
   other, and they set OUTP and OUTN directly, so RDY trails the outputs by 44 ps or more. The
   settling delay differed by 130 ps between CLKC edges until the delay inverters got a PMOS to
   NMOS width ratio of 4.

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
   The window's replica follows the amplifier's Gm only in part: the amplifier's input-stage Gm
   moves +6.4% and -4.5% at slow and fast, the replica's +4.1% and -2.5%, because the replica's
   drains sit at VDD - Vsg instead of the fold's VDD - 0.2 V and its common mode follows VDD.
   Gm*T/C_A2 moves +6.9% at slow and -4.4% at fast, outside the 3% row.

   Over temperature at typical the gain moves +4.9% at -40 C and -5.4% at 85 C, and five
   small effects add up to it within 0.4% (block runs at typical, schematic): the window's
   current times T (+1.7%, -2.0%), mostly the step that the switch above the falling ramp's
   cascode leaves on TIMED1 (41, 56 and 68 mV at -40, 27 and 85 C); the replica's diode loads,
   whose high-current drain sits 12 to 28 mV above the other (+1.0%, -1.3%); the fold nodes,
   which move the amplifier's pair 29 mV each way (+0.9%, -0.7%); the fold's current transfer
   (+0.6%, -1.0%); and the output conductance during integration (+0.4%, -0.4%). The mirror
   chain, V_X and the fixed delays track. A long, narrow difference diode that puts the
   replica's drains 60 mV apart as the fold does, and the ramp switch moved under the
   cascode, held typical within +0.8% and -1.3% over -40 to 85 C in block runs, but left fast
   85 C at -3.2% and slow -40 C at +6.7%. That change is not in the design yet; the gain rows
   stay open.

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
