Design review
=============

The plan was reviewed against the specification before any circuit was drawn,
by working concrete cases through it by hand. A second reading of the plan
added two cases on the pair override and the test scan, and a reading of the
first cut (netlists, benches, records at five corners and a CI log) added the
CR cases, and a reading of the amplifier with its model, logic and drawn input
stage added the RR cases, of which RR-1 to RR-6, RR-9, RR-10 and RR-14 to
RR-22 are entered here, and a reading of the datasheet added DS-1. The table keeps every finding with its failing case, severity, fix,
and the bench or run that now covers it. Figures in the failing cases are hand estimates from the process
specification and the kit's model cards unless a run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-1
     - blocker
     - Square-law sizing put the input devices at an inversion coefficient of
       about 2 with 2.5 uA each, so the balance gm was about 75 uS instead of
       115 uS and the UGF fell under 4 MHz. Sizing for 115 uS at IC 0.5 made
       the single-pair ends 1.37 times the balance.
     - Iref of 10 uA (IBIAS doubled in the bias block), pairs at IC about 10
       at the balance point, P pair scaled for equal gm at both ends, Cc about
       2.2 pF. The square-root loop devices' inversion is the flattening knob.
     - openloop, 50 mV steps, every corner
   * - DR-2
     - blocker
     - Folding sources of L = 4 um at 30 uA added 2.3 mV (1 sigma) of offset,
       so the 3-sigma offset at mid-rail came to 7.9 to 8.9 mV against 7.5 mV.
       The term does not depend on overdrive or width.
     - NMOS folding sources at L = 20 um, PMOS mirror about 10 um.
     - offset with 50 fixed seeds
   * - DR-3
     - blocker
     - An open-loop bench closed through the inductor alone holds OUT at VCM,
       so at VCM = 0.1 V the output NMOS sits in triode and the measured UGF
       ratio is about 0.25, a bench fault.
     - A source of VCM - VDDA/2 in series with the inductor keeps OUT at
       mid-supply while both inputs sit at VCM.
     - openloop prints out_dev_mv, bounded by the row openloop_out_centred
   * - DR-4
     - major
     - VSW tracking VTN sat near 1.33 V at tt, so mid-rail was N-only and the
       mid-rail offset and loop figures saw one pair only.
     - VSW is a divider at VDDA/2, the centre of the window where both pairs
       have headroom at every corner.
     - balance prints the common mode where the two tails carry equal
       current, bounded to 150 mV from VDDA/2 by the row tail_balance (CR-2)
   * - DR-5
     - major
     - The loop was measured at mid-supply only, while the sine passes the
       single-pair regions where the UGF is highest and the margin lowest.
     - Loop gain at 0.3 V, mid-supply and VDDA-0.3 V, lowest UGF and margin.
     - loop, every corner
   * - DR-6
     - major
     - The THD budget assumed 10% gm ripple and 55 dB of loop gain. The
       square-law sizing gave 17 to 19% and 51 dB, -65.5 dB at ff_hot.
     - Budget redone for the DR-1 sizing, about -71 dB.
     - thd, every corner
   * - DR-7
     - major
     - PONLY moved only VSW. With the current switch in triode the N tail sat
       at M122's diode and the N pair still conducted at the mid tap, so the
       P-only reading was partly the N pair's.
     - PONLY also opens Ib7 and grounds the M122 mirror input, so IN = 0 and
       the loop gives IP = 4 Iref. NONLY wins when both are asserted.
     - tscan prints the deselected pair's tail current at every judged step,
       bounded by the row tscan_deselected_tail
   * - DR-8
     - major
     - Only OUT reached the bus, so the tester read tap plus offset. The tap
       moves by several mV with the enable switches and the rppd spread,
       against a pair offset of about 1 mV.
     - A BUS_IN gate from INP_INT to TBUS. The tester takes output less input
       through the same gate.
     - tscan, test_scan row
   * - DR-9
     - major
     - An asynchronous reset at the high tap dropped TAP2, FB_EN and PIN_OFF
       together, so the pin gate could close while the tap gate was still
       closed, tying the 3.0 V tap to INP at 0.1 V (about 0.7 mA).
     - Interlocks after the level shifters: pin gates close only while every
       tap and feedback line is low, and through one extra delay stage.
     - tscan drops every line at once at the high tap and prints the peak
       current and the charge through INP, bounded by the rows reset_inp_peak
       and reset_inp_charge
   * - DR-10
     - major
     - Lengths of 0.6 um (N) and 0.5 um (P) are the condition for the kit's
       3.3 V gate rating, and VDDA reaches 3.6 V.
     - Those lengths on every device that can see the full supply. The
       datasheet lists the devices and states the exposure of up to 0.3 V.
     - gates bench (largest gate voltage of every hv device over four
       operating states, at every corner), its table at ff_hot in the
       datasheet, row gate_voltage_max
   * - DR-11
     - minor
     - The noise estimate of 23 nV/rtHz left out the folding sources.
     - Estimate corrected to about 35 nV/rtHz. The 30 nV/rtHz stretch row is
       expected to stay unmet and is printed.
     - noise, every corner
   * - SR-1
     - major
     - PONLY grounded the M122 mirror input but left VSW at 1.65 V, so at the
       mid tap the current switch conducted in reverse and tied the N tail
       towards VSSA. An operating point of the input stage and bias alone at
       tt (a scratch ngspice deck, not kept) with the plan's override drew
       139 uA in the N pair where none should flow.
     - PONLY also pulls the switch gate to VSSA, behind the same series gate
       that cuts VSW off for NONLY. The same run then gives 0 uA in the N pair
       and 40 uA in the P pair.
     - tscan tail-current rows, every corner
   * - SR-2
     - major
     - The test_scan row compares the bus reading with the amplifier's own
       output less input, so it passes with the overrides swapped or with no
       pair working at all.
     - tscan also reads both pairs' tail currents at each judged single-pair
       step. The deselected pair must carry under 2 uA and the selected pair
       32 to 48 uA (4 Iref is 40 uA).
     - rows tscan_deselected_tail, tscan_selected_tail_low and
       tscan_selected_tail_high
   * - CR-1
     - blocker
     - The whole circuit's operating point needed a 1e9 Ohm shunt on every
       node and gmin stepping off, and still lost open-loop points and 2 of
       50 offset samples. The level shifters held normal mode on weak loads,
       and four request NANDs left a node between two off devices.
     - Level shifters whose normal-mode node is held at VSSA by a strong NMOS
       driven from a complement on VDDD, PIN_OFF gating by transmission gates,
       stacks sized by their height, an RC pin-gate delay. No aid in the
       sign-off options. The bisection is in the design failures, under
       "Operating point needed a shunt on every node".
     - every bench at five corners and the offset at 50 samples, through
       ngspice's own sequence
   * - CR-2
     - major
     - The balance row took the common mode of least UGF, which falls at a
       single-pair end (700 mV from mid-supply at tt) once the UGF is flat.
     - The common mode at which the tails carry equal current, from a DC
       sweep of the follower.
     - row tail_balance, every corner; row tail_balance_drawn on the drawn
       input stage alone
   * - CR-3
     - major
     - tscan typed out the five blocks' wiring a second time and left out the
       top level's wire loads.
     - tscan includes the top level and reads the tails by KCL.
     - tscan, every corner
   * - CR-4
     - major
     - The stability rows had no planted fault.
     - A Miller capacitor with its plate on GP instead of the fold node
       (52.0 degrees at ff_hot against 55, loop bench at ff_hot on a copy
       with the fault's patch applied).
     - fault miller_cap_node on the row loop_pm
   * - CR-5
     - major
     - IN = IP at 1.52 V at ff_hot, 280 mV below VDDA/2 (balance, ff_hot,
       on the first cut). A switch at the
       pair's L and current density alone did not move it, because the
       M122 diode at its drain left it in triode near the balance point.
     - Switch of six pair units (84/8 um), M122 and its copy at 2/8 um.
     - row tail_balance, every corner
   * - CR-6
     - blocker
     - Once the input stage is extracted its devices are renamed, so device
       probes on the pairs find no vector and void the runs.
     - Tails by KCL at the summing stage's fold nodes, which stay schematic.
     - balance and tscan, run on the extracted input stage
   * - CR-7
     - minor
     - A stray log and a waveform record were committed, a THD test skipped
       when ngspice was missing, and the README called the generated test
       multiplexer netlist hand-written.
     - Log deleted and logs ignored, the record made when the test runs, no
       skip, README worded as it is.
     - CI
   * - CR-8
     - major
     - The planned model fault, M126's gate on VSSA in the P-tail limiter,
       is invisible in normal mode. I(M123) stays below Ib6 there (at most
       35.6 uA against 40 uA over a DC sweep of the common mode at tt, on the
       schematic, scratch run), so the limiter never acts in normal mode and
       no figure of the model moves.
     - The model's fault is a normal-mode steering slip instead, the
       square-root reference sink in the bias block at half its size.
     - fault steering_slip on the model's gm flatness row
   * - CR-9
     - major
     - test_scan passes with the bus gates exchanged (the error is twice the
       offset, at most 0.13 mV at tt against 1 mV) or with the taps stuck at
       the middle tap (about 0.02 mV).
     - tscan also judges the sequence. At each read it checks which tap line,
       bus gate and mode lines the level shifters drive, and that the bus
       input lies within 50 mV of its tap's nominal voltage. With the
       sequencer's bus gates exchanged the scan reads a bus error of
       0.032 mV and 18 wrong steps (tscan at tt on a scratch copy of the
       RTL, not kept).
     - row tscan_wrong_steps, every corner
   * - CR-10
     - major
     - A finger exchanged whole between the two devices of a pair leaves each
       device with equal nets, so netgen merges it and LVS passes.
     - The layout fault lands one finger's drain strap of the INP device on
       DNM, a one-terminal slip.
     - fault swapped_finger in the input stage configuration, caught by LVS
   * - RR-1
     - blocker
     - At ss_cold the open-loop sweep lost the DC point at 0.1 V and the AC
       points at 0.3 to 0.8 V, so four binding rows had no figure there. At
       the P-only end the M122 diode and the limiter node were each set by
       the difference of two nominally equal sources, and weak high levels
       in the test multiplexer (level-shifter complements, the lines into
       the input stage, the pin-gate drivers) decided the operating point
       search.
     - A keep-alive finger in M122 taken out of the quarter-scale copy, one
       more finger in Ib2 and Ib6 with M126 an NMOS cascode, latch level
       shifters with an LV PMOS in each complement inverter, and wide drivers on the
       pair-select lines. The bench seeds each point from its neighbour's solution,
       which is no substitute for the mends.
     - openloop at every corner; the fast decks on two grids at ss_cold
       (scratch, recorded in the design failures)
   * - RR-2
     - blocker
     - The supply current was measured with the input at mid-supply only
       (379.1 uA at tt), while the amplifier's own current peaked at 436.8 uA
       at a 2.21 V input, over the 400 uA limit.
     - The square-root loop's copy of IN at a quarter, every device a quarter
       as wide, and the cascode references in the bias block at half current.
     - idd over 0.3 V to VDDA-0.3 V, load current excluded, largest judged
   * - RR-3
     - major
     - The loop was measured at 0.3 V, mid-supply and VDDA-0.3 V, and the
       phase margin dipped to 56.7 degrees at 0.6 V at ff_hot between those
       points. Near the rails the output pair leaves saturation and the UGF
       fell to 3.98 MHz at VDDA-0.1 V at ff_hot, where no row looked.
     - The loop bench steps the input from 0.1 V to VDDA-0.1 V in 0.1 V and
       judges the lowest UGF and margin from 0.3 V to VDDA-0.3 V. The row
       loop_pm_edge holds the margin at 0.1 V and VDDA-0.1 V to 45 degrees.
       The goal of 4.4 MHz and 60 degrees is met with the smaller top mirror
       (RR-19): 5.25 MHz and 62.0 degrees at ff_hot, 66.4 degrees at the
       edges (sign-off run on commit bff57dd).
     - loop_ugf, loop_pm and loop_pm_edge, loop bench at every corner
   * - RR-4
     - major
     - At ff_hot and a 0.1 V input the summing stage's top cascode xsum.xm4
       had 15 mV of VDS above VDSAT and the bottom cascodes 34 to 43 mV, and
       no row would see a device leave saturation while the mid-supply gain
       stayed high.
     - The open-loop bench prints gain_min_db, the least DC gain over its
       common-mode sweep, held to 75 dB by the row openloop_gain_min. The
       stacks are budgeted as in RR-10, and `make headroom` records each
       device's least margin.
     - openloop_gain_min at every corner; the headroom run (runs/headroom)
   * - RR-10
     - major
     - 100 mV above VDSAT on every summing-stage device did not fit at
       ff_hot, and the cascode biases put the room of each stack in the wrong
       place: xm4 had 18.8 mV in the follower at 0.1 V while xm2 had 203 mV,
       xm9 and xm10 31 mV at 3.5 V, and xm11 and xm12 41.6 mV at ss_cold
       (headroom run of the landed tree).
     - xm11 and xm12 twice as wide on a gate line of their own at half the
       unit's current density (5 uA more supply), the VBNC diode widened to
       lower DPP, the top cascodes at 120u/2u with the VBPC diode widened to
       raise DNP, and the top mirror at W/L = 60. The goal of 50 mV on each
       device at every corner and common mode is met, with 62.2 mV least
       (xm4, ff_hot, follower at 0.1 V; headroom run on the circuits of
       commit bff57dd).
     - openloop_gain_min and loop_gain_edge; the headroom run
   * - RR-18
     - blocker
     - xm11 and xm12 at twice the width on VBN would sink 80 uA each, and xm1
       to xm4 at twice the width with the biases as landed dropped DNP by
       54 mV and gave 53.5 degrees and 3.97 MHz at ff_hot.
     - The bottom sources are widened with their own gate line at the same
       current (xmfp and xmfn in the summing stage, 5 uA charged to the
       supply), VBPC and VBNC are set by their diodes' widths from the stack
       budget, and the top mirror became smaller, not wider. THD is judged
       with each change, and the faster mirror improved it.
     - loop and thd at every corner; supply_current; the headroom run
   * - RR-19
     - major
     - A 60 degree goal had no free lever within 12 uA and 3% of Cc, and the
       Miller-plate fault read 53.4 degrees against 55, so a better margin
       could let it escape.
     - The top mirror's pole was the lever: 180u/3u instead of 160u/4u gives
       62 degrees at ff_hot with no change to Cc or the output stage, and
       the offset's 3 sigma rises from 4.1 to 4.9 mV. The plate fault then
       read 59.9 degrees, so the planted fault is now a Miller capacitor
       drawn 17 um instead of 27 um, which loop_pm catches.
     - loop_pm at every corner; fault miller_cap_size
   * - RR-21
     - major
     - The open-loop sweep holds OUT at mid-supply, so gain_min_db cannot see
       the follower's thinnest points: at ff_hot at VDDA-0.1 V the output
       PMOS is in triode, the class-AB PMOS is off, and the follower's loop
       gain at 10 Hz was 59.1 dB.
     - The loop bench prints the 10 Hz loop gain at 0.1 V and VDDA-0.1 V,
       held to 60 dB by the row loop_gain_edge, which reads no device by
       name. The wider top mirror raised it to 60.03 dB at ff_hot (sign-off
       run on commit bff57dd), the thinnest margin of any row, and
       `make headroom` covers the follower at 0.1 V, mid-supply and
       VDDA-0.1 V.
     - loop_gain_edge at every corner; the headroom run
   * - RR-6
     - minor
     - Three comments disagreed with the circuit: the VSW divider draws
       3.2 uA, not about 10 uA; xsum.xm5 is off at the operating point
       although its comment says it carries the copy current; below about
       0.45 V M126 stopped conducting and IP stepped by about 11%.
     - The divider's comment gives its current, and the floating source's
       comment says that xm6 carries most of the mirror branch's current and
       xm5 little (31 uA and 3.5 uA at tt with the smaller top mirror,
       scratch operating point at mid-supply). The limiter no longer steps,
       because M126 is an NMOS cascode that conducts at every common mode.
     - reading; openloop and thd
   * - RR-9
     - blocker
     - The idd bench kept the stated load, so with the input at VDDA-0.3 V
       it would have counted the current that OUT sources into the 10 kOhm
       to mid-supply (135 uA at tt).
     - idd_ua is the VDDA current less the current that OUT sources into the
       load, over a slow ramp from 0.3 V to VDDA-0.3 V, with the load
       current and the input at the peak printed beside it.
     - idd over the common mode
   * - RR-5
     - minor
     - With OUT shorted to either rail the output sourced 25.8 mA and sank
       22.1 mA at ff_hot (short bench on commit 1b05711), with no row and no
       figure in the datasheet.
     - The short bench holds OUT at each rail through a 0 V source with the
       follower's input at the other rail, and the rows short_source and
       short_sink hold each current to 30 mA. Clamps in the class-AB control
       (RR-22) bring ff_hot to 20.7 mA sourced and 19.8 mA sunk (sign-off run on commit c564481).
     - short_source and short_sink at every corner
   * - RR-22
     - major
     - The short-circuit current is largest with fast devices when cold at
       3.6 V, a case that no CI corner reaches: 34.2 mA sourced and 32.0 mA
       sunk (short bench at ff, -40 C, 3.6 V on commit 1b05711, before the
       clamps).
     - An NMOS follower from VABN holds GP about one VGS above VSSA, and a
       PMOS follower from VABP holds GN as far below VDDA. They form no loop
       and are reverse biased in normal operation. Two limits with a sensing
       replica were tried first: one loaded the gain node (loop gain at
       VDDA-0.1 V 59.90 dB at ff_hot), the other oscillated in the short
       (design failures, "Output current into a short at ff, -40 C, 3.6 V").
       The crossing ff_cold of `make crossings` reads 25.1 mA sourced and 26.6 mA sunk (commit c564481).
     - the short bench at ff_cold in the crossings run
   * - RR-14
     - major
     - A 2 V falling follower step slews at a quarter of the rising rate
       (7.39 against 28.25 V/us at tt in a large-step probe on commit
       2506b8c), because the current switch takes the
       N tail away as OUT passes the crossover while the P tail follows only
       through the quarter-scale square-root chain, about 100 ns late; IN + IP
       dips to about 5.5 uA.
     - Both rates are stated in the datasheet at every corner with this
       mechanism (7.21 against 28.6 V/us at tt, 6.87 to 7.69 V/us falling over the corners, sign-off run on commit c564481), and the design failures keep the cause with a
       tail probe of this circuit. The slew boost, with a goal of 14 V/us
       falling at tt, follows the trimmed variant.
     - the model bench's slew_rise_v_us and slew_fall_v_us at every corner
   * - RR-20
     - major
     - A boost triggered by the P tail's own level cannot tell a step from
       DC: the tail node bottoms in the falling step at 1.319 V at tt and
       1.348 V at ff_hot (probe on commit 2506b8c), its DC level at a 0.27 V
       and 0.40 V input, and it
       sits near 0 V in NONLY mode and at power-up.
     - No boost is built yet. The design failures record this and the PMOS
       M126 (which restored the slew only by leaking Ib2 into the P tail) as
       ways that do not work, and the goal is absolute: 14 V/us falling at
       tt, with IP at 0.1 V and 0.3 V held within 0.5 uA and the trigger
       gated off in the test modes.
     - the model bench's slew; the tail currents at 0.1 V and 0.3 V, when the
       boost is built
   * - RR-15
     - minor
     - Clean-clone CI took 29.9 minutes on another machine beside other
       work. The loop bench solved 28 or more fresh operating points a corner
       by gmin stepping, the test scan clocked 35 to 50 cycles around every
       tester edge, and the step bench waited 20 us before its first step.
     - The loop bench seeds each point from its neighbour's solution as the
       open-loop bench does (only the mid-rail seed takes gmin stepping); the
       test scan clocks only the edges the sequencer needs after each tester
       edge, plus spares; the step bench steps after 1 us and reads each step
       for 3 us, settled to under 1 uV. Each planted fault runs the shortest
       bench that catches it. The README records the clean-clone
       CI time and the slowest bench.
     - the README's recorded CI time
   * - RR-16
     - minor
     - signoff/pending was empty while the trimmed-offset variant was not
       built, so the printed list of what is missing left it out.
     - A row of our own, trimmed_offset_variant, with no colon in its key,
       stands on the list until the variant's rows replace it.
     - CI's printed pending list
   * - RR-17
     - minor
     - The crossings, the 300-seed offset run and the model's long records
       were made before the steering mends, and the test-mode supply current
       (620 uA with all lines high) on the earlier input stage and level
       shifters.
     - Each run was made again on this circuit: the crossings
       (six cases, every row met), the 300-seed offset run (5.13 mV at
       mid-rail, 4.78 mV shift), the long model records and the supply
       current in each held test-mode state (at most 519.4 uA, P only at the
       mid tap, ff_hot), all on commit c564481.
     - `make crossings`, `make offset300`, `make model-long`, `make testmode`
   * - DS-1
     - minor
     - The datasheet called a TEST code under 2 CLK cycles ignored, gave
       gate_voltage_max as the largest gate stress, and named no TBUS meter.
     - Tester rules, gate-voltage section and row conditions say what holds.
     - reading
