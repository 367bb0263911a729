Design review
=============

The plan was reviewed before design work. Each finding below
keeps its failing case, its severity, the fix that went into the design and the run or test that
covers it. Findings R1 to R14 came from the first review of the architecture; C1 to C4 from a
second reading of the plan and the specification. Where the covering part is not built yet, the
case stands in signoff/pending.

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
     - residue bench at slow; ``make review`` runs the residue out to +-80 mV at slow and the 30-seed comparator offset. The offset sigma is 4.8 mV against 2 mV (30 seeds at typical, schematic), so the finding is still open (pending).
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
     - residue pairs reaching one residue with opposite last steps; not run yet (pending).
   * - R8
     - The gain shares summed to exactly 3% and left out alpha1, which moves -1.4% and +1.2% over corners.
     - serious
     - PVT sum cut to +-2.45%; MOS capacitance on stage one's top plates kept small (the arrays report alpha1 0.914 to 0.927).
     - residue bench at fast and slow; residue_gain_mismatch with 30 samples.
   * - R9
     - An off trim plate switched to VSS is pulled below ground and loads the inverter for half the swing at fast.
     - serious
     - Each trim plate is switched to the rail that keeps it inside the supply on its timed edge.
     - residue bench at TRIM 0, 16 and 31 at slow and fast with trim nodes logged; not run yet (pending).
   * - R10
     - Every row, corner, sample and fault costs 225 to 340 CPU-minutes.
     - serious
     - Residue bench with a static stage-one code and back-to-back integrations; minutes = 45 on ramp and wake.
     - CPU time printed by every channel run; the first convert run's rate is in the design notes. The ramp needs about 100 CPU-minutes at each corner and does not end inside its 45 minutes (pending).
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
     - near-Nyquist sine tracking of sample_switch and cdac1 at slow with 0.45, 0.50 and 0.55 V common mode (block run, 0.12 mV worst); a channel-level tracking bench is pending.
   * - C4
     - The input common-mode range is missing from the headroom and gain budgets, and no bench varies it.
     - serious
     - The residue bench integrates the end residues at 0.45 and 0.55 V common mode and prints their gains as rows of our own; the convert bench converts +-0.4 V at both.
     - residue_gain_common_mode_low and _high rows; convert bench.
