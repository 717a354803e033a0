Design review
=============

The plan was reviewed before any circuit was drawn. Each line below is a fault that a reviewer showed with a worked case, the fix that went into the design, and the run that now covers it. Severity is the reviewer's.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The T/H inverts, so with straight wiring a positive input of 0.5 V gave code 3 instead of 28. A histogram counts codes and cannot see it.
     - high
     - The held outputs cross into the array (vinp's capacitor drives vhn). The sense is stated in the ports table of the README.
     - ramp bench: ``code_error_max`` against a fitted ideal quantiser, and ``code_quarter_fs`` (a quarter of full scale must give code 24 within one)
   * - R2
     - Preamp2 was sized from the averaged array unit divided by A1 squared, so it added 2.9 mV referred to the input against a 1.5 mV share, and endpoint DNL missed 0.5 LSB in a 6-seed run.
     - high
     - Eq. (4) of the Lin, Chang and Liu paper applied stage by stage, so every stage adds the same referred offset. The averaging calculation prints each stage's gate area (array 9.75 um2, preamp2 4.5 um2).
     - ``make averaging`` and tests/test_averaging.py; thresholds bench (dnl, inl) over 6 seeds at 4 corners; ``make mismatch`` over 100 seeds at ss_cold, recorded in doc/mismatch.md
   * - R3
     - With every tail off, each StrongARM sees zero input and an SR latch can rest at mid-rail, about 1.2 mA over 62 gates against a 10 uA limit.
     - high
     - pd resets every SR latch, and the clock is stopped low so that every StrongARM sits in precharge.
     - powerdown bench at ff_hot, current from a transient
   * - R4
     - A serial bisection of 31 thresholds through one shared input cost about 20 CPU-minutes a sample.
     - high
     - A DC sweep of the array and preamp2 gives each zero crossing and the gain, and the 31 latches are bisected in parallel, each from its own source through preamp2's output resistance.
     - thresholds bench, CPU time in the README
   * - R5
     - 75 runs of the whole converter would take CI to 145 minutes.
     - high
     - The thresholds method above, short benches for faults, and a CPU time recorded for every bench.
     - .ci/run prints its wall time; bench table in the README
   * - R6
     - Switch charge moves the floating top node in hold, so the held common mode rose 80 to 105 mV and each pair lost half its gm at threshold.
     - high
     - Held common mode within 30 mV of vcm. Half-size dummies were tried and moved it 31 mV the other way, so the hold switch is mostly NMOS to track the input switches' charge and a 22 fF capacitor driven by a falling clock edge removes the rest.
     - tha bench (row tha_common_mode, every corner): 18.0 mV worst
   * - R7
     - At 1.62 V both halves of the input gate are weak near 0.9 V, giving 466 ohm at the low end, a full scale 0.57 LSB short and HD3 of -35.5 dBc.
     - medium
     - A transmission gate could not reach 20 ohm at ss_cold, so the input switch is a bootstrapped lvt NMOS (15 ohm at ss_cold) whose resistance does not change with the input.
     - tha bench (row tha_hd3, every corner): -46.9 dBc worst at ss_cold, 136 MHz through 50 ohm
   * - R8
     - Flop, majority, AND-OR and three XOR levels took about 3.0 ns at the slow corner against a 2.5 ns period.
     - medium
     - Gray code is registered before the binary conversion; the binding slack is timed at 3.33 ns and the 2.5 ns slack is reported as a further figure.
     - flow bench (setup, hold, routing)
   * - R9
     - 50 uA from a 0.3 mW bias needed 53 ns to charge 3.7 pF of tail gates at ss_cold, over the 60 ns share.
     - medium
     - A boost branch for a short time after pd falls, tails at L = 0.5 um.
     - bias bench with its real nbias load; wakeup bench at every corner
   * - R10
     - With VDDA at 1.62 V and VDDD at 1.98 V, PMOS gates sit 0.36 V short of their rail, drawing 12 to 120 uA over 62 gates.
     - medium
     - Everything but the encoder runs on VDDA, with level shifters on pd, t[30:0] and clk_dig.
     - ``make supplies``: powerdown and wakeup benches with VDDA and VDDD at 1.62 and 1.98 V both ways, recorded in doc/supplies_apart.md
   * - R11
     - Through d_cosim the encoder draws no supply current, so power figures would leave it out.
     - medium
     - The power and powerdown benches run the encoder as its Yosys netlist on the kit's cell SPICE.
     - power and powerdown benches

A second reading of the plan, without simulation, added two cases about the model. Both hold for the plan as written, and both wait for the model.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R12
     - The model would take its thresholds from DC block runs and be judged against DC block runs, so preamp settling reaches no row. A transient of the array and preamp2 at tt (ideal held step to threshold 28, read 1.53 ns later) left preamp2 54 mV short of its final output, about 0.24 LSB of outward threshold shift.
     - high
     - model_thresholds is to be judged against thresholds of the clocked converter at 300 MS/s, resolved to 0.05 LSB, and the model takes preamp settling from same-corner block runs.
     - model bench (``python3 -m murflash.modelbench``): each sample run simulates the extracted array and the second preamplifiers after held steps from the zero difference of track, with its corner's held waveform and decision time from its own T/H run, and shifts every threshold by what is left at the decision (``settling_max_lsb`` 0.026 to 0.113 LSB over the four corners in the CI rehearsals of 2f26499 and b55a28f). The run without mismatch at tt checks the model's thresholds against the clocked converter at 300 MS/s, one input level at a time at the pins, in bins of 0.05 LSB: ``model.threshold_error_lsb`` read 0.10 LSB against 0.15 (row model_thresholds).
   * - R13
     - The SNDR row would see only the array's thresholds with no mismatch, leaving out preamp2 and the latch, about 64 % of the offset variance.
     - high
     - The model takes the complete thresholds (array, preamp2 and latch) of every fixed-seed sample from the thresholds testbench at the same corner and reports the lowest SNDR.
     - model bench: each of the six fixed-seed samples at each of the four corners runs the DC threshold sweep and the latch bisection of its own seed before the model quantises with those thresholds. Row sndr holds all 24: the lowest SNDR was 29.72 dB (ss_hot sample 1) in the CI rehearsals of 2f26499 and b55a28f, against 27 dB, and the stretch row's 29 dB was met as well.

The first converter was then read as a review reads it, from the netlists, the testbenches and the waveforms of a clean-clone CI run, with converter runs outside CI where a case needed one.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R14
     - A converter that never wakes reads its power-down code to the end of the record, settles at once, and passed the wake-up figure with 3.3 ns.
     - high
     - The wake-up figure fails unless the final code is within one code of the ideal code for the same DC input and differs from the code read in power-down.
     - wakeup bench, row ``wakeup_final_code`` at every corner; tests/test_measure.py (a record that never wakes must raise)
   * - R15
     - With the T/H crossing swapped, ramp and sine still hit every code and the DC rows bypass the T/H, so an inverted converter passed every row.
     - medium
     - ``ramp.code_error_max`` is held at one code or less.
     - ramp bench, row ``ramp_code_error`` at every corner
   * - R16
     - The README gave 1.43 Vpp from the T/H testbench's stand-in load, while the converter's own ramps put its full scale at 1.50 to 1.61 Vpp, so an input at the stated full scale missed the end codes.
     - medium
     - The full scale is taken from the converter's own ramp (``ramp.full_scale_vpp``, end thresholds scaled to 32 codes) and stated in the README.
     - ramp bench, README ports table
   * - R17
     - At ff_hot the bootstrap devices saw 2.2 to 2.5 V entering hold, and xx1 2.23 V at the start of track.
     - medium
     - The bootstrap bottom plate is grounded together with the gate pull-down, the input switch's well follows the bottom plate, the hold switch is driven by an inverter instead of a NOR with a floating stack node, and the drivers hold their rails harder. The largest voltage lasting 50 ps fell from 2.5 V to 2.003 V at ff_hot (CI run), still above 1.98 V, so the row stays open in signoff/pending.
     - tha bench, row ``tha_device_voltage`` at every corner
   * - R18
     - The T/H testbench loaded the T/H with a stand-in array from an ideal bias, drove 1.4 Vpp and read settled samples only.
     - medium
     - The testbench loads the T/H with the real bias, ladder, array and second preamplifiers, drives the converter's full scale and reads the first held sample after each step.
     - tha bench, all its rows
   * - R19
     - After a full-scale input step the first held sample read one code toward the previous level at ss_cold.
     - high
     - The track loop (50 ohm source, input switch and bottom-plate short) charged 3 pF with about 0.27 ns at ss_cold. The sampling capacitors are now 2.2 pF, the bottom-plate short is 1.5 times wider, the bootstrap starts one gate earlier and the hold switch stays on until the bottom plates are shorted. The T/H gain falls to 0.54 at tt, so the converter's full scale is about 1.85 Vpp.
     - tha bench, row ``tha_step_settling`` at every corner
   * - R20
     - The core pair of the bias (0.75 um2) worked against 0.12 V across its resistor, so one mismatch seed gave a tail current 33 % above the rest.
     - medium
     - The core devices and mirrors were sized for matching (sigma 2.3 % at tt, 2.9 % at ss_cold), the bias testbench measures the mean of the 109 tails, and the thresholds bench prints the tail current of every sample. The corner spread of the constant-gm bias is kept: a tail carries 61.5 uA at ss_cold, 86 uA at tt and 124 uA at ff_hot (bias testbench, CI run), the worst array tail keeps about 83 mV above its saturation voltage at full scale at ss_cold (a hand check of the 80 uA tails), and at ff_hot the 1.44 times larger tail current puts the converter near 33 mW at 1.98 V (estimated from the 22.6 mW at tt, not simulated), inside the specification's 40 mW, which it holds at tt only.
     - bias bench, rows ``bias_tail_current_*`` (six samples, each corner within 10 % of its own value)
   * - R21
     - The clocked converter bowed by 0.40 LSB at tt and 0.65 LSB at ss_cold (best fit) while its DC thresholds were straight, because the array and second preamplifier were still settling from the zero input of track when the latch decided.
     - high
     - Array loads and averaging resistors of 3 kohm with 80 uA tails, and second-preamplifier loads of 6 kohm with 80 uA tails. An ideal held step to each threshold left 0.29 LSB at the decision at ss_cold before and 0.02 LSB after, with the gain unchanged. The CI ramps then read 0.19 to 0.21 LSB at tt, ss_cold and ff_hot but 0.364 LSB at ss_hot, where block runs still find 0.32 LSB of settling at the decision after ideal held steps. clk_latch now rises four small inverters after clk, 33 to 80 ps before phi1e ends the hold, which read 0.154, 0.259, 0.329 and 0.153 LSB at tt, ss_cold, ss_hot and ff_hot in the CI run of 344101c. With the 20 fF route loads of phi1 and phi1e added to the top level, as the block testbenches have them, the CI rehearsal of bee90f5 reads 0.156, 0.274, 0.183 and 0.191 LSB, so the row is met at every corner. Each ramp threshold still carries up to 0.12 LSB of read error from the sample step.
     - ramp bench, row ``ramp_inl_fit`` (best-fit INL at the pins, 0.3 LSB or less at every corner)

The array landing was read the same way, from the changed netlists and testbenches, the layout and its extraction, and the waveforms of a clean-clone CI run.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R22
     - In power-down nbias is grounded, so after pd falls every preamp2 output sits at VDDA with no difference until the tails carry current, and each StrongARM decides from the memory of its precharge. The CI wake-up record at ss_cold read codes 0, 31, 0, 31 from 13 to 30 ns after the release, and the code sampled just before the release read 31.
     - medium
     - The bias gives a latch_reset output that holds every output latch reset in power-down and until a replica tail unit on nbias draws more than a pgate mirror of about 0.7 of its final current. In the CI rehearsal of d52b307 latch_reset falls 20.1 to 32.5 ns after the release, every code reads 0 until the first right code, and the converter wakes in 30.0 to 43.3 ns with no stray code at any corner. With VDDA and VDDD apart the records show the same (``make supplies``).
     - wakeup bench, row ``wakeup_stray_codes`` (codes after the release that are neither the power-down code nor within one code of the final code, 0 at every corner); bias bench prints ``reset_release_ns`` and ``reset_tail_ratio``; ``make supplies``
   * - R23
     - The two clock rows timed phi2 against phi1, but phi2 no longer drove anything in the T/H, whose hold switch is driven from gb. The overlap that the T/H relies on had no row.
     - medium
     - phi2 left the T/H and the top level and stays inside clockgen, where it orders phi1e. Three rows time the gates that switch, at half VDDA with the real T/H as the load: gb rises before the input switches start to open (``clock_sampling_order``), g2n rises after gb (``clock_hold_close``), and g2n falls 0.1 to 0.5 ns after the later of gb falling and ck rising (``clock_hold_release``), so the hold switch is on until the bottom plates are shorted. In the CI rehearsal of d52b307 the sampling order reads 45 to 78 ps, the hold close 94 to 160 ps and the hold release 181 to 297 ps over the four corners.
     - clockgen bench, rows ``clock_sampling_order``, ``clock_hold_close`` and ``clock_hold_release`` at every corner

Also noted, without a row: each track starts from zero difference, and the hold switch is still on for 0.18 to 0.30 ns after the input switches close, so the source sees the discharged capacitors and a short between vinp and vinn each cycle. With a 50 ohm source the pins dip from 1.14 to 0.58 V differential at the start of track at tt (T/H testbench). The sample is not affected, because the track settles within its row (``tha_step_settling``), but the kickback belongs in the datasheet's input description and is listed in signoff/pending. The level-shifter testbench now has a row (``lshift_delay_apart``), and the encoder's t inputs are constrained to arrive 0.85 ns after the fall of clk_dig, which covers the later clk_latch.

The model landing was read the same way, from the model and its testbench, the latch reset, the clock rows and the datasheet, and the figures of a clean-clone CI run. The full-scale finding was then measured on the converter outside CI.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R24
     - On entering power-down at ss_cold nbias fell within 0.3 ns of pd, but latch_reset rose only 1.3 to 1.4 ns later, through three inverting stages and the slow XMr3. A clk_latch edge in that gap found every preamp2 output rising to VDDA and the output latches held what they decided until the reset came. No stray code was read only because the reset also came before the encoder registered the decision.
     - medium
     - pd sets latch_reset directly, through a NAND of ready and pdb, and the power-down switches of the bias take pd three slow inverters later, so the reset is up 0.24 to 0.38 ns before the tails have lost a tenth of their current (bias testbench, schematic, every corner). The datasheet states that pd may change at any phase of a running clock.
     - wakeup bench, row ``wakeup_entry_codes`` (pd rises again 0.6 ns before a rising clock edge; codes after it that are neither the power-down code nor within one code of the code before it, 0 at every corner, with measurement tests); bias bench, row ``bias_entry_reset_lead``
   * - R25
     - ``clock_hold_close`` timed gb against g2n at half VDDA, two inverter delays that hold whatever the design does, and the latch's decision against the start of track had no row. The clockgen and T/H testbenches loaded clk_latch with the latch sizes of an earlier version.
     - medium
     - The hold switch is timed against the bottom-plate switches at the gate levels where each switches, from diode-connected copies of the switches at 0.1 uA x W/L. The hold switch turns on 120 to 240 ps after the bottom-plate switches turn off (schematic, ff_hot to ss_cold), later than the half-VDDA figure showed, because the lvt nfet needs its gate a threshold above the 0.9 V top plates. Every StrongARM's regeneration (its outputs half VDDA apart) in the T/H testbench is timed against the next track reversing its input, for inputs of at least 10 mV at the latch. Both testbenches hold the 31 latches and level shifters as the converter has them. With the drawn latch the margin is negative at the slow corners for inputs of 10 to 20 mV, so the row is open with its first attempt.
     - clockgen bench, row ``clock_hold_after_bottom`` (0 to 300 ps, with a measurement test on a late hold drive); T/H bench, row ``latch_track_margin`` (at least 0 ps, with measurement tests on a late regeneration and a kick that does not reverse the input), open in signoff/pending
   * - R26
     - The ramp's end thresholds put the full scale at 1.675 Vpp at ss_cold, about 3 % under DC levels applied to the clocked converter.
     - medium
     - The ramp read the input at the pins, behind the 50 ohm source resistors, at the sampling edge. Every track starts from a zero difference, so the pins dip at the start of track, and at the slow corners they have not recovered by the sampling edge. In the T/H testbench at ss_hot the pins read 2.7 % under the source at every held DC level. The converter decks now read the input at the sources, which is the level the converter settles to, as the model's clocked check always did. The model's own full scale now refers its end thresholds to the pins through the T/H's DC cubic and memory, not its linear gain alone.
     - pytest case on every converter deck (the input is read at the sources of the 50 ohm resistors, and the case fails on a deck that reads the pins); model tests of the full scale through the cubic; the datasheet's table of corners from the ramps
   * - R27
     - The documents said latch_reset holds the latches until the tails are up; at power-up with pd low through a fast supply ramp the bias can start late.
     - low
     - The datasheet states the pd sequence at power-up.
     - no row; datasheet
