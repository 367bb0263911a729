Design review
=============

The plan was reviewed before design work. Each finding below
keeps its failing case, its severity, the fix that went into the design and the run or test that
covers it. Findings R1 to R14 came from the first review of the architecture; C1 to C4 from a
second reading of the plan and the specification; R15 to R24 from the review of the first
transistor cut and of the revised plan; F1 to F3 from failures of the channel found after them. Where the covering part is not built yet, or a finding
is still open, the case stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Top-plate sampling with a level-shift pair puts +0.4 V at code 803 instead of 716, and parasitics move the ends by about 6 LSB.
     - blocking
     - Bottom-plate sampling on cdac1's halves; top plates held at VCM1 through a bootstrapped switch that opens on CLK's rising edge. No level-shift pair.
     - convert at +-0.3, +-0.4 and +-0.95 V (convert bench); ramp at every corner (ramp bench).
   * - R2
     - A gain of 8 measured at stage two's top plates is 9.4 in stage-two codes, so the ramp steps back at each stage-one boundary.
     - blocking
     - Gain and deviation in stage-two units: the residue bench divides by stage two's bit-6 step on the same netlist and refers to the ideal residue Vin - V_DAC.
     - residue bench (prints the step); convert inputs half an LSB either side of stage-one transitions at 0 and 0.5 V.
   * - R3
     - At ss 1.08 V only about 8 mV of stage-one error is redundant, so a 20 mV comparator offset costs 5 LSB.
     - serious
     - Amplifier linear to +-0.65 V in stage-two units at slow; stage-one errors budgeted within 10 mV with comparator sigma under 2 mV.
     - residue bench at slow; ``make review`` runs the residue out to +-80 mV at slow and the 30-seed comparator offset. The offset sigma is 3.63 mV against 2 mV (30 seeds at typical, schematic, after the resize of R17), so the finding is still open (pending).
   * - R4
     - IREF off with EN while HOLD waits 94 ns for the synchroniser drains a hold by 48 mV.
     - serious
     - EN falling clears the synchroniser at once, which opens HOLD and asserts PD; only the release is synchronised. IREF stays on 500 ns after EN falls (the short-burst refresh of C1 needs it).
     - wake bench at every corner with EN falling 1 ns after a CLK rise; the deck logs every held line before, during and after sleep.
   * - R5
     - A long NMOS hold switch leaks 4 to 7 times more than a short one, so holds need 50 pF.
     - serious
     - Hold switches are T-switches of minimum-length NMOS and long PMOS; hold capacitors sized from the off-current table that make tables builds.
     - make tables (off current against L at fast 85 C); the 20 us droop deck of the bias block in ``make review``: every held line moves under 0.1 mV in 20 us at fast 85 C after a step of -0.32 to +0.50 mV as HOLD opens (bias block with wire loads, schematic); sleep bench.
   * - R6
     - Ungated flops clocked at 16 MHz in power-down draw 7.6 to 9.2 uA against 5 uA.
     - serious
     - A latch clock gate after the synchroniser stops every register clock; ARM gates the sample-switch drivers.
     - sleep bench at fast 85 C: the channel for 1 us with CLK running, plus the synthesised control on the kit's cells.
   * - R7
     - The last stage-one step and the window start leave the logic together, so the integrator sees the step's tail (1.1 LSB).
     - serious
     - window_gen delays WIN by about 1 ns after GO, matched to the comparator's settling delay.
     - ``make review`` last_step: codes 8 and 9 reach -50, 0 and +50 mV with bit 0 stepping with GO, at typical 27 C and slow -40 C; the two codes agree within 0.006 LSB at typical and 0.15 LSB at slow against 0.25 LSB (schematic, code 19).
   * - R8
     - The gain shares summed to exactly 3% and left out alpha1, which moves -1.4% and +1.2% over corners.
     - serious
     - PVT sum cut to +-2.45%; MOS capacitance on stage one's top plates kept small (the arrays report alpha1 0.914 to 0.927).
     - residue bench at fast and slow; residue_gain_mismatch with 30 samples.
   * - R9
     - An off trim plate switched to VSS is pulled below ground and loads the inverter for half the swing at fast.
     - serious
     - Each trim plate is switched to the rail that keeps it inside the supply on its timed edge.
     - ``make review`` trim_rails: the residue deck at TRIM 0, 16 and 31 at slow -40 C and fast 85 C with every trim plate logged; every plate stayed within -0.099 V (fast 85 C, code 0) and VDD + 0.069 V against -0.1 V and VDD + 0.1 V (schematic).
   * - R10
     - Every row, corner, sample and fault costs 225 to 340 CPU-minutes.
     - serious
     - Residue bench with a static stage-one code and back-to-back integrations; the ramp in four segments; minutes = 90 on convert and power, 120 on the ramp, 60 on wake.
     - ngspice's analysis time, elapsed, printed by every channel run, and CPU time by the ramp command; the CPU table of the design notes. Channel benches at reltol 3e-4 (R22); whole ``.ci/run`` of 89ab8cc 90 minutes.
   * - R11
     - Stage one's comparator sat at the input common mode with a 0.13 um pair and no overdrive at slow.
     - minor
     - Bottom-plate sampling puts it at VCM1; input devices are 0.3 um long.
     - convert at slow -40 C.
   * - R12
     - Two rising-edge synchroniser flops give 213.75 to 245 ns to the first code.
     - minor
     - The second flop clocks on CLK's falling edge.
     - wake bench with EN rising 1 ns after a CLK rise.
   * - R13
     - The common-mode loop has no DC path, so an AC loop gain at a plain operating point means nothing.
     - minor
     - The cmfb bench breaks the loop with a large inductor and injects at the break.
     - cmfb bench at every corner and temperature.
   * - R14
     - A late DONE could run stage two into the next conversion.
     - minor
     - The control restarts at every sampling edge and raises ARM only after DONE (and after CLK falls).
     - convert margin at slow; forced decisions come from the comparator's own timeout.
   * - C1
     - Bursts shorter than the settle count never refresh the held bias voltages, so after 50 short bursts the holds may be 100 mV off.
     - serious
     - When EN falls before the holds are fresh, the control stays up, finishes the settle count and closes HOLD for two clocks before it powers down. IREF must then stay on for eight CLK periods (500 ns) after EN falls, which the ports table of the README gives.
     - RTL in the control; the wake bench puts a two-period burst between two 20 us sleeps, with IREF off from 500 ns after each fall, and measures the wake after it, logging the held lines around the burst. At typical VBN fell 1.07 mV in the first sleep and the burst's refresh brought back 0.62 mV of it, so repeated bursts settle about 0.8 mV low instead of drifting; the wake after the burst gave its first valid code at 156 to 168 ns at every corner (signoff sim, schematic).
   * - C2
     - The 2 ns decision timeout had no hardware to time it; synthesis would turn a delayed assignment into an immediate force.
     - serious
     - The timeout is a transistor delay inside the comparator, started by its internal latch clock; the control has no timed path.
     - comparator block runs with INP = INN; the logic bench on the synthesised netlist comes with the logic bench (pending).
   * - C3
     - Unboosted switches in cdac1 are in series with the bootstrapped input switch and barely conduct at slow.
     - serious
     - sample_switch brings out its boosted gate (GATE), and every half's input switch in cdac1 is driven by it.
     - near-Nyquist sine tracking of sample_switch and cdac1 at slow with 0.45, 0.50 and 0.55 V common mode (block run, 0.12 mV worst); ``make review`` tracking converts a 7.75 MHz sine at slow -40 C with the whole channel; 3.20 LSB at the best aperture delay (-210 ps, the bottom plates lag the input) against 3.3 LSB of static error at slow -40 C, and 8.10 LSB read at the clock edge (schematic).
   * - C4
     - The input common-mode range is missing from the headroom and gain budgets, and no bench varies it.
     - serious
     - The residue bench integrates the end residues at 0.45 and 0.55 V common mode and prints their gains as rows of our own; the convert bench converts +-0.4 V at both.
     - residue_gain_common_mode_low and _high rows; convert bench.
   * - R15
     - With one trim code the residue gain spans 7.41 (fast 85 C) to 8.93 (slow -40 C), because the replica follows the amplifier's Gm only in part and gm R/2 = 0.4 passes 71% of each difference.
     - blocking
     - The replica is the amplifier's input stage, fold and PMOS cascodes at one eighth of its current on the amplifier's bias lines, so Gm/Gm_r holds within -0.8% and +0.5% at the nine points (gm block run). Degeneration was tried first and not kept (design notes, Gain tracking over corners).
     - ``make blocks``; residue bench at every corner and temperature: 7.845 to 8.211 over the nine points with code 21 (signoff sim, extracted core), against 7.209 to 8.419 for the first cut (CI run of 937cfb3).
   * - R16
     - Over 30 mismatch samples the gain spans 6.0 to 13.8, because the replica pair of one 1u/0.3u finger a side has an offset of about 10 mV against a V_X of 60 mV.
     - blocking
     - Attempted in a rebuilt window, not kept: 32u/2u replica devices (0.69 mV sigma) against V_X = 0.21 V gave 7.556 to 8.468 over 30 samples (schematic). The design's replica pair is 2u/0.3u a side in two fingers against V_X = VDD/22.
     - residue_gain_mismatch: 5.480 to 12.210 over the 29 samples that ran, sample 4's operating point having failed (signoff sim, extracted core, code 21). Open in signoff/pending.
   * - R17
     - The comparator's offset sigma is 4.8 mV against the 2 mV that stage one's redundancy allows.
     - serious
     - Larger input and latch devices at the same input capacitance (9.4 fF, the alpha1 budget leaves 10.8 fF for every MOS device on a top plate): sigma 3.63 mV, so 3 sigma + 4 mV is 14.9 mV against the 16 mV that the amplifier's range leaves.
     - ``make review`` offset run (30 seeds, typical, schematic); the convert set has inputs 14.9 mV either side of 0.25 V and -0.5 V. 2 mV is out of reach inside the alpha1 budget and stays in signoff/pending.
   * - R18
     - The channel cost 22 to 27 CPU-minutes per microsecond, so one ramp corner needed 100 CPU-minutes and CI took 104 of its 120 minutes with 8 of 21 rows met.
     - serious
     - CPU counted per run in the design notes; the ramp as eight segments of ten conversions, four at a time; seven integrations in the residue bench; series rppd merged where no ratio depends on it.
     - Every channel run and the ramp command print their CPU time; the whole ``.ci/run`` prints its minutes (commit 41c62c7: 81 minutes on 8 cores, against 104 for commit 315374d; commit c9b2b6e: 79 minutes with the drawn core's checks; commit d3ea146: 47 minutes; the ramps end at 0.50 LSB at typical; commit 937cfb3, the first on the extracted core: 77 minutes with another task's simulations beside it).
   * - R19
     - On a fresh machine ``make test`` stopped at a missing pytest, and ``make convert`` ran three temperatures for 23.5 minutes and printed no codes.
     - minor
     - ``make test`` installs requirements.txt first; ``make convert`` is one run at typical 27 C that prints input, code, ideal code and error for each conversion and writes build/convert/codes.png.
     - Both commands in a clean clone with an empty HOME (make convert: 17 lines and the plot, 917 CPU-s).
   * - R20
     - Matching the replica with 0.3 um devices would take 110 um of width and 0.56 mA; 3 um devices drift -5.7% to +4.2% against the amplifier's.
     - blocking
     - The replica copies the amplifier's 0.3 um pair, fold and cascodes at one eighth of the width and current, so both sit at one inversion level and drain voltage.
     - gm_ratio tables and the gm block run (Gm/Gm_r -0.8% to +0.5% over the nine points, schematic).
   * - R21
     - A chopped replica alternates the window by the replica's offset over V_X, 5 to 11% per sigma between integrations.
     - serious
     - Chopping dropped; the replica is matched by area.
     - None needed.
   * - R22
     - Counted run by run, a whole sign-off needed about 1,070 CPU-minutes.
     - serious
     - Tolerance by what a bench prints: the channel benches run at reltol 3e-4 (codes equal to a 1e-5 ramp segment at slow and fast, one code on a transition at typical), the ramp with the trapezoidal method, the residue benches at 3e-4 (gain within 0.011 of a 1e-5 run, both measured with KLU, which the decks no longer use); faults aimed at short benches.
     - ``make reltol`` (one segment at 1e-5 and 3e-4 at typical, slow and fast, code by code); CPU table in the design notes.
   * - R23
     - TIMED1 carries 12.9 to 18.5 fF of MOS capacitance beside 84.7 fF of MIM, so C_D moves 8.4% at the capacitor corners.
     - serious
     - C_D of 33 units a side, so each timed node is about 70% MIM with its drawn wiring (77 and 67 fF); detectors 2u/1u with L = 0.3 um.
     - cap block run at five ramp voltages and the nine points (schematic, code 21): TIMED1 is 264 fF at 0.2 V and 290 fF at 0.6 V, near the detectors' trip point, at typical 27 C, and 241 and 306 fF at fast 27 C. Open in signoff/pending.
   * - R24
     - Degeneration of 19 squares in 1 um rppd has 0.46% sigma, and the detectors' trip points differ by 5.4 mV.
     - minor
     - Attempted in a rebuilt amplifier and window, not kept: rppd 2.5 um wide in both (0.18% and 0.08% sigma).
     - mismatch tables; the 30-sample window run prints the dynamic trip difference apart (7.98 mV sigma on the rebuilt window).
   * - F1
     - Code 24's gain fell 10% from -40 to 85 C; codes 3 LSB off at slow 85 C, fast 1.08 V 85 C.
     - serious
     - Replica with the amplifier's fold; steered ramps; code 21.
     - function_corners, function_fast_low_supply.
   * - F2
     - Inner nodes returned to VCM2 after RST2 released stage two: 10.7 mV at fast -40 C, alternating residues.
     - minor
     - Inner hold also during RST2: each integration starts from VCM2.
     - residue_linearity_alternating: 0.60 to 5.13 mV (CI run of ea6da19).
   * - F3
     - RST2 from the sampling edge to GO left up to 9.8 mV on stage two's plates at slow -40 C: 22.04 mV in place.
     - serious
     - RST2 from stage two's last decision to GO (22.3 ns there).
     - residue_linearity_channel: 0.50 mV (CI run of 7f06bca).
