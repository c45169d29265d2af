Design review
=============

The plan was reviewed before design work by reading and hand calculation, against the specification and the kit's
model files, and a second reading added the two cases F1 and F2. Each finding below names the failing case, how
severe it was, what the design does about it, and the bench and figure that show it closed. Figures come from the
runs named in the datasheet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Case
     - Failing case in the plan
     - Severity
     - Fix
     - Covered by
   * - R1
     - Three stages of 2.2 give a loop gain near 10. With diode-connected PMOS loads the stage poles sit at 2 to
       5 GHz and both TIA loops have closed-loop poles in the right half-plane at 2.3 to 3.7 GHz, while the margin
       at the first unity crossing still reads 34 to 73 degrees.
     - blocks stability, eye, trim and function
     - Resistor-loaded NMOS stages with source resistors, no PMOS on a signal node, a kit capacitor across Rf and a
       MIM on the dummy input.
     - loop bench, pm_main_deg and pm_dummy_deg as the smallest margin over every unity crossing up to 20 GHz, with
       gm_main_db and gm_dummy_db, at every corner; startup error_mv
   * - R2
     - A coil sized to resonate with the 250 fF pad side just above the band (45 to 70 nH) peaks by 6 to 8 dB
       against the TIA input resistance and adds a second unity crossing at -186 degrees.
     - blocks stability_main and bandwidth
     - The coil is chosen from the ac and loop benches together (see the design notes), with its resonance above
       the loop crossover.
     - ac bench bw_mhz and peaking_db at every corner; loop bench pm_main_deg and gm_main_db at every corner
   * - R3
     - A comparator input pair of 150 um2 a device gives 0.39 to 0.42 mV of offset sigma before the latch, and a
       sigma from 30 samples scatters by 13 percent.
     - blocks comparator_offset
     - At least 400 um2 a input device, latch sized for a total of 0.3 mV or less.
     - comparator bench offset_mv, 30 samples at every corner (sigma)
   * - R4
     - 25 kOhm input resistors with 1 pF of gate give a settling time constant of 21 to 31 ns, so a 50 ns
       decision window holds only 1.6 to 2.4 time constants and a 38 mV offset trims to -6.3 mV.
     - blocks offset_trimmed, offset_drift, function
     - Transmission gates with at most 1.5 kOhm in series, closed only while sense is high, and sense gates the
       comparator clock.
     - trim bench offset_mv at every corner on 10 samples, and the kept case tests/cases/trim_offset38.sp (row
       trim_large_offset) at tt
   * - R5
     - An 8-bit magnitude of 0.12 uA spans only 48.5 mV at the lowest transimpedance, below the 50 mV range.
     - blocks dac_range
     - A 9-bit magnitude (code[9:0]) of about 0.09 uA a LSB.
     - dac bench range_mv and lsb_mv at every corner
   * - R6
     - The search keeps each bit until the comparator reports a crossing, so it truncates and leaves up to 1 LSB.
     - degrades margin
     - The trim budget books 1 LSB.
     - trim bench offset_mv; the controller testbench (row trim_sequence) checks the code and a residual
       within 1 LSB at offsets just below, at and above a code edge
   * - R7
     - 150 mV across the post-amplifier tail at ss_cold with 0.75 mA a side needs a pair of 100 to 150 um, whose
       gate loads the TIA output with a pole near the loop crossover.
     - blocks stability
     - Tail of about 0.5 mA, pair of about 50 um, TIA output near 1 V; the loop bench carries the real load.
     - loop and ac benches at tt and ss_cold
   * - R8
     - The CI time was under-counted by a factor of three.
     - blocks the 30-minute aim
     - Per-bench CPU budgets, and planted circuit faults aimed at the short benches.
     - the CPU table in the datasheet, from one timed run of each bench by scripts/bench_cpu.py (at tt, and each
       searching bench at its slowest corner)
   * - F1
     - The fused code had no way back to the DAC, so a part trimmed at test came up untrimmed in the field.
     - blocks the purpose of the trim
     - The controller takes fuse_code[9:0] and fuse_valid and drives the fused code after reset; a trim overrides
       it until the next reset. The drift bench applies the found code through this path.
     - drift bench offset_mv, which applies the code through the fuse inputs; controller testbench (row
       trim_sequence), fused code after reset
   * - F2
     - A start held high until done restarted a level-sensitive search and spoiled the code being read.
     - blocks the fused code
     - A trim begins only on a rising edge of the synchronised start, and done is cleared at that edge.
     - controller testbench (row trim_sequence), start held past done and a repeated trim; the planted
       fault start_level makes start a level and must fail that row
   * - R9
     - The noise row is judged with the trim DAC at code 0, where it carries no current. At magnitude 511 the
       first DAC raised the input-referred noise by up to 12.4 percent (ff_cold), mostly through the sign
       mirror's PMOS while sourcing and the sign device while sinking.
     - degrades margin, hides the state of a trimmed part
     - A regular-threshold sign mirror of 20/0.5 degenerated by 3.3 kOhm of res_high_po, and sign devices of
       1/0.5. The rise at full scale is now 4.3 to 7.4 percent over the four corners, with the DAC's range and
       LSB kept (design notes, trim DAC).
     - noise_trimmed bench (row noise_trimmed) at every corner: 345.0 nA worst at ss_hot on the extracted core,
       against 330.9 nA at code 0; dac bench at every corner
   * - R10
     - The corners closed only at the four locked corners. The crossings that the ranges allow (ff/85 C/1.71 V
       and ss/0 C/1.71 V and ss/85 C/1.71 V with the passives low, ff/0 C/1.89 V with them high) had not been
       run.
     - open requirement of the check
     - `make crossings` runs ac, loop, startup, dac, comparator and trim once at each crossing from a
       configuration that CI does not run. The first DAC with a low-noise lvt mirror made an uneven first
       sourcing step (0.431 mV) at ff/0 C/1.89 V high, which chose the regular-threshold mirror above.
     - doc/crossings.md, generated by scripts/crossings.py with the command of each figure, on the extracted
       core. No figure is missed there. The tightest is the noise with the DAC at full scale, 371.6 nA at
       ff/85 C/1.71 V low.
   * - R11
     - At 400 uA pk-pk the TIA overloads. The output stage can lift the output only about 0.46 V, the rest of the
       current discharges the input and cuts off the first stage, and the pulse-width distortion was 37 percent
       at tt with no crossing found at the slow corners.
     - stretch row, blocks a release unless three attempts are recorded
     - A pfet_01v8_lvt clamp across Rf with its gate on n2 and its well on fb, in both TIAs. A diode clamp was
       tried first and cost bandwidth. The row is still missed after three attempts, and its pending line gives
       the analysis and the best figures.
     - eye bench at iin_pp = 400 uA (row pwd_stretch, printed, gates nothing): 15.6 to 38.6 percent on the
       extracted core; design notes, pulse-width distortion at 400 uA. With the average-current canceller at
       the current that the pattern holds (R13, R19) the row is met, 6.83 to 10.48 percent in CI at commit
       bd4224b.
   * - R12
     - Drawn as one common-centroid cell, the core carries about 28 fF of wiring on in, 37 fF on dummy_in and
       25 to 39 fF on n1 and n2, against a few fF of estimated wire load on the schematic. On the extracted core
       the noise rose from 293.5 to 330.9 nA at ss_hot, the main loop margin fell from 81.3 to 72.3 degrees and
       the dummy loop margin from 68.0 to 59.1 degrees at ff_cold, and the response peaks by up to 0.4 dB.
     - degrades margin
     - Main and dummy tracks 2.4 um apart and of equal length, n2 routed between in and fb near the clamp, and the
       clamp as a cross-coupled quad of units with nf 1 (design notes, drawn core). No row is missed on the
       extracted core.
     - signoff/rhotik_core.toml (DRC, LVS and core_bandwidth on the extracted core at every corner); every row of
       signoff/rhotik.toml on the extracted core at every corner; the planted fault dummy_rf_to_main_fb must fail
       LVS
   * - M1
     - The first model took the TIA's open-loop gain (5.90 at tt) as its gain from in to out with the loop closed.
       The output stage's 715 Ohm drives Rf, so the real gain is 4.08, and the model read 0.54 to 0.60 dB high at
       every corner, over the 0.5 dB of the model_agreement row.
     - blocks model_agreement
     - The model takes the output stage's resistance (stage3_output_ohm) and the feedback node's capacitance
       (c_fb_f) from the opened-loop deck, and loads the gain with Rf, Cf and that capacitance.
     - model bench (row model_agreement) at every corner on the extracted core: 0.00022 dB worst (ss_hot) in CI
       at commit 63170ea
   * - M2
     - Measured with the loop opened, Cf read 59 fF instead of about 26 fF, because the stage nodes couple into fb.
     - degrades the model's bandwidth
     - The feedback admittance is measured by driving fb with in and out held at AC ground.
     - model bench (cf_f printed at every corner); tests/test_model_fit.py
   * - M3
     - The controller takes the sign on the sourcing line at zero magnitude. If the sinking line started apart from
       it, an offset between the two zero levels would be trimmed to the wrong side (a hand-made parameter file
       with the lines 1.2 mV apart left -1.2 mV).
     - none at the measured sign step
     - No change. The dac bench prints the sign step, below 0.1 uV at every corner, and the model takes both zero
       levels from the block simulation.
     - dac bench sign_step_mv; logic bench at each corner's parameters; doc/model_records.md (worst residual
       within one LSB plus the comparator offset over the whole range at every corner)
   * - L1
     - The start synchroniser reset to 000, so a start already high when rst_n rose was taken as a rising edge and
       ran a trim over the fused code.
     - blocks the fused code where start is strapped high
     - The synchroniser resets to 111, and a trim needs start to fall and rise again after reset.
     - logic bench (row logic_bench), case "start held high through a reset", which fails on the old RTL
   * - L2
     - rst_n has no synchroniser, so its release is timed like a tester input. Released close to a rising clk edge,
       it could leave registers in different states.
     - degrades the reset where rst_n is asynchronous to clk
     - No synchroniser. The flow times rst_n as an input 20 ns after the clock edge, and the datasheet asks for
       rst_n to be released while clk is low, as the benches do.
     - flow bench (rows flow_setup and flow_hold include recovery and removal), worst recovery 79.68 ns and
       removal 19.47 ns at the slow corner in CI at commit 63170ea
   * - L3
     - cmp comes from a comparator that decides while clk is low, so it changes half a period before the rising
       edge that samples it. Timed from the rising edge, the path would be unconstrained in half the period.
     - degrades the timing check
     - The flow's constraints time cmp from the falling edge of clk.
     - flow bench (row flow_setup), 27.73 ns worst setup slack at the slow corner in CI at commit 63170ea
   * - R13
     - At 1 mA pk-pk (tt) the ones sat near +200 mV with slow droops to mid-level after long runs, and at 2 mA
       the output fell to about -190 mV during runs of ones, so the data inverted. The eye bench found no
       crossing on the first edge at either level.
     - blocks the product's input range
     - rx_dcc sources the average photocurrent back into the main input, so the TIA and the post-amplifier
       swing about their dark levels. The low range for 80 uA to 2 mA pk-pk is not built yet, so that part
       stays open.
     - eye bench at 400 uA (rows overload_400u and pwd_stretch) and overload_high at 1 mA pk-pk (row overload_1m,
       printed), both at the settled state, no bit error at every corner. Open: the overload bench of the low
       range.
   * - R14
     - The range switch can't close at ss, 0 C, 1.71 V, and lowering the loop gain by paralleling stage 1's load
       moves in, fb and dummy_in by about 0.5 V.
     - blocks the low range
     - The range switch is a pfet_01v8_lvt (40/0.35) with its channel at 1.09 to 1.10 V. The loop gain is
       lowered by local feedback from out to n2, which sit within a few millivolts of each other, and a
       switched copy of stage 3 at the same current density gives the output its pull-up. The dark levels of
       in, n1, n2 and out move by 1 to 3 mV between the ranges (8.8 mV on n2 at ss_hot), stated in the design
       notes with the levels at 1 mA each way.
     - ac_low and loop_low at every corner in CI at commit 943408d, and at the crossings; the high range's ac and
       loop rows with the off switches in place
   * - R15
     - In the low range at 1 and 2 mA pk-pk the clamp conducts and the post-amplifier clips one side only, so the
       pulse-width distortion misses 15 percent.
     - blocks the low range's overload row
     - The clamp's gate is held at vdd in the low range, the canceller centres the signal, and the stage-3
       copy lets out source the 1 mA that 2 mA pk-pk asks for. Without the copy the response folded back
       beyond +600 uA and latched the canceller off at 2 mA pk-pk (design notes).
     - overload bench at 80 uA, 400 uA, 1 mA and 2 mA pk-pk, canceller settled, at every corner in CI at commit
       943408d
   * - R16
     - An RSSI taken as the average of tia_out - ref_out keeps the post-amplifier's untrimmed offset (about 3 mV
       sigma), and a negative offset is clipped to zero by the sourcing mirror.
     - blocks the RSSI rows
     - The RSSI is the canceller's own current copied at 1/10, and the canceller senses outp - outn, which the
       trim nulls. A scratch copy that sensed tia_out - ref_out read 5.6 dB of error and 1.49 uA in the dark on
       10 samples at tt (design notes, RSSI under a pattern, attempt 2).
     - rssi bench at every corner (rows rssi_error, 0.08 dB worst, and rssi_dark) and on 10 samples at tt (rows
       rssi_error_mismatch, 0.49 dB worst, and rssi_dark_mismatch, 0.17 uA worst)
   * - R17
     - No pair of host thresholds worked with the RSSI valid only down to 25 uA in the low range and an eye of
       9.5 mV at 50 uA pk-pk.
     - degrades the product in the field
     - The RSSI is valid over each whole range, 10 to 200 uA average in the high range and 40 uA to 1 mA in
       the low range. The host switches up at a reading of 100 uA and down at 50 uA (datasheet).
     - rssi bench in both ranges, overload_high at 400 uA and overload at 80 uA at every corner in CI at commit
       943408d
   * - R18
     - The new benches had no runs or CPU figures, and at the first release's costs the models run would have
       reached about 170 CPU-minutes.
     - degrades the 30-minute aim
     - Runs as planned: rssi without mismatch at every corner and on 10 samples at tt, DC points instead of
       transients for the RSSI, the settling record on the model. rssi_pattern searches with about four short
       transients instead of one run of tens of microseconds.
     - doc/cpu_table.md, each new bench timed at tt; the whole CI timed once
   * - D1
     - A canceller source of 40/0.5 on the main input with a 4/0.5 copy runs in weak inversion below about
       20 uA, where the copy's 4.1 mV of threshold sigma gives about 10 percent of current error at 10 uA.
     - blocks rssi_error on mismatch samples
     - A self-cascode source: a 400/1 device over 750 ohm with a 40/0.15 device on the same gate, and a copy of
       one tenth built the same way. Only the short device's 40 um of drain reaches the input (14 fF).
     - rssi bench on 10 samples at tt (row rssi_error_mismatch); ac and loop benches at every corner with
       rx_dcc in place
   * - D2
     - A canceller that reaches its balance in the operating point holds the untrimmed offset there when the
       code pins are undriven. The drift bench read 23.7 mV at ss_hot sample 6, and the trim bench saw no
       positive untrimmed offset above 0.94 mV.
     - blocks offset_drift, falsifies the untrimmed figures
     - The receiver harness starts every transient with the canceller's gate at the supply, as its capacitor
       holds it while the supply rises.
     - drift bench (row offset_drift, 1.99 mV worst) and trim bench (row offset_trimmed, 0.85 mV worst, untrimmed
       offsets up to 24.7 mV) at every corner; dcc_startup bench, which ramps the supply with light present
   * - D3
     - At 200 uA pk-pk the post-amplifier clips unevenly, so the canceller's balance under data sits about 7 uA
       above the average photocurrent (0.48 to 0.87 dB against the 0.2 dB row).
     - degrades the RSSI under strong data
     - None found within this architecture after three attempts (design notes, RSSI under a pattern). The row
       stays open with its best figure.
     - rssi_pattern bench at every corner, which searches for the settled state (row rssi_pattern, out of reach,
       signoff/pending): 0.40 to 0.75 dB in CI at commit bd4224b with the mended search (R22)
   * - D4
     - The error amplifier's offset is 0.43 mV sigma against the plan's 0.3 mV, so a built-in offset of 1 mV
       would not keep the canceller off in every sample and would add 0.37 uA of RSSI zero error at tt.
     - degrades the RSSI at 5 and 10 uA
     - A built-in offset of 0.5 mV. Where the trim's residual exceeds it, the canceller nulls that residual,
       which reads at most about 0.75 uA in the dark at ff_cold.
     - rssi bench on 10 samples at tt (row rssi_dark_mismatch, 0.17 uA worst; rssi_5u_db printed)
   * - D5
     - The canceller's cutoff (gm over C) and its slew rate (I over C) follow the same capacitor, and with the pair
       in weak inversion a step from 10 to 100 uA slews. On transistors it settles to 1 percent in 33 to 54 us,
       against the plan's 20 us.
     - degrades acquisition after a step of light
     - A wider linear range would raise the offset in the same ratio, so the pair was kept and a slew boost
       added (R21). The step now takes 7.3 to 13.7 us to within 5 mV of balance on transistors. The model
       records the linear settling without the boost, and the datasheet gives both.
     - doc/model_settling.md (make model-settling); dcc_release bench, step_up_us printed at every corner
   * - R19
     - Under strong data the canceller settles above the pattern's mean, where the output averaged over the
       pattern meets its balance, so benches started at the mean judged a state that the loop leaves. At 400 uA
       pk-pk the pulse-width distortion started at the mean was 1.67 to 3.09 percent.
     - falsifies the strong-signal figures
     - The eye, rssi_pattern and overload_high decks share one search (benches/canceller_search.inc) from
       200 uA pk-pk and judge the settled trial. One searching eye run at 400 uA prints both pwd_pct and the
       bit errors of overload_400u. Below 200 uA the plain start stays; at 100 uA (tt) it moves the eye by
       0.08 mV and the pulse-width distortion by 0.19 points.
     - eye bench at 400 uA in CI at commit bd4224b: canceller at 224.6 to 244.0 uA, pulse-width distortion 6.83
       to 10.48 percent (row pwd_stretch met), no bit error; overload_high at 1 mA: 431.3 to 559.9 uA, no bit
       error; doc/strong_data.md for the RSSI under data from 40 to 400 uA pk-pk
   * - R20
     - The CPU table stood at 91.7 CPU-minutes, and the dac bench cost 134 s a run with the canceller held off
       in it against 54 s without. CI runs on a machine that may have only 2 cores.
     - blocks landing on a small machine
     - The dac sweep solved nearly every code afresh by gmin stepping. The bench skips the direct iteration
       and limits each code to 20 iterations (design notes, cost of the dac bench), with every figure
       unchanged to 5 digits. The searching trials run one pattern each, and pwd_stretch and overload_400u
       share one run.
     - doc/cpu_table.md from scripts/bench_cpu.py with the run counts of CI at commit bd4224b; CI took
       14 min 46 s on 8 cores
   * - R21
     - After 200 uA of light is lost, the fully steered error amplifier slews the integrator at 4 to 5 mV/us,
       and the output stayed outside 5 mV of its balance for 48.5 to 113.6 us.
     - degrades acquisition after a change of light
     - A slew boost of about 2 uA into the integrator or the mirror, switched by a second pair once the averaged
       error passes 49 to 62 mV, above the 18 to 21 mV of averaged ripple under strong data. The loop's cutoff,
       margin and offset are unchanged.
     - dcc_release bench (row dcc_release, at most 30 us): 9.7 to 14.5 us in CI at commit bd4224b; the step up
       from 10 to 100 uA 7.3 to 13.7 us
   * - R22
     - rssi_pattern's search started at a fixed 100 uA with a fixed first step and unbounded secant steps, which
       would mislead at other amplitudes.
     - falsifies the records and any searching row
     - The search starts at the pattern's mean and takes the DC reading there, bounds every step to iin_pp/4,
       bisects where two errors differ by under 20 uV, stops at 0.2 mV, and prints no figure after 8 trials.
       A trial beyond the canceller's reach is not measured.
     - rssi_pattern, eye at 400 uA and overload_high at 1 mA at every corner, 3 to 7 trials in CI at commit
       bd4224b; make strong-data from 40 uA pk-pk
   * - R23
     - In the low range the RSSI's zero error is divided by a transimpedance about ten times smaller.
     - blocks the low range's RSSI row unless designed for
     - The low range is trimmed on its own before its RSSI is read, which keeps the residual small, and the
       second leg's own copy is cascoded to the level of in. The datasheet states that the RSSI errors are
       20 log10 of the current ratio.
     - rssi bench in the low range (row rssi_error_low) at every corner in CI at commit 943408d
   * - R24
     - The settled currents lie above the ranges the canceller was judged over.
     - degrades the loop's margin where no row looks
     - dcc_loop and dcc_ac gained a point at 260 uA in the high range and points at 100 uA and 1.2 mA in the
       low range. At 260 uA and ss_cold the gate node sits at 0.237 V, and the balance holds to 340 uA. The
       low range's leg reaches 1.37 to 1.41 mA at ss, 0 C and 1.71 V.
     - dcc_loop (row dcc_stability) and dcc_ac (row dcc_cutoff) at every corner in CI at commit 943408d
   * - R25
     - A second source leg switched in on the same gate node would step the canceller's current at a change of
       range.
     - hides a failure of the range change
     - The second leg starts only once the first carries 200 uA, set by a current ratio, so below that the
       current is the same in both ranges (under 2 nA apart at 50, 100 and 130 uA). range_switch slices at the
       balance read before the change and prints the step of the output's mean.
     - range_switch both ways at every corner in CI at commit 943408d
   * - R26
     - Under 2 mA pk-pk the low range drew 22.2 mW at tt.
     - misses the power row
     - The dummy stays in the high range, so the DAC keeps one current.
     - row power_low, overload bench at tt
   * - R27
     - The canceller search averaged 126 bits (63 ones), not one PRBS7 period.
     - understates pulse-width distortion
     - The trial window spans bits 0 to 126.
     - eye, overload, overload_high, range_switch, rssi_pattern in CI at commit cfae3d5
   * - R28
     - The 10.9 x 8.5 um dummy_in MIM cost bandwidth under light.
     - misses the bandwidth row at 112 uA
     - A 970 ohm resistor in series with a smaller MIM keeps the margin.
     - ac_light (row bandwidth_light) in CI at commit 0fb2aa3
