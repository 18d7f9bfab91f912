# Design failures

Each note gives what failed, the run that showed it, its cause and the fix.
A run named by bench and corner, such as (tscan, tt), is
`signoff sim signoff/amarail.toml BENCH --corner CORNER` on the schematic of
that time. A run of a block alone was a scratch ngspice deck of that block
with ideal sources around it, which is not kept in the project.

## P-tail limiter conducted backwards

In P-only mode the P pair drew 67 uA instead of 40 uA (input stage alone, tt,
mid tap, operating point). M126 had its gate at VSSA, so it conducted in both
directions. Once M123 gave more than Ib6, the excess flowed back through M126
into the P tail and nothing capped IP. M126 is now diode-connected from the P
tail to the limiter node, so it turns off when the limiter node rises above the
tail, and IP stops at Ib2 (40.1 uA in the same run).

## PONLY left the current switch on

With the override as first planned, PONLY grounded the M122 mirror input but
left the switch gate at VSW. At the mid tap the switch conducted in reverse and
the N pair drew 139 uA (input stage alone, tt, PONLY asserted). PONLY now also
pulls the switch gate to VSSA behind the series gate that cuts off VSW. The N
pair then carries nothing and the P pair 40 uA.

## Single-pair ends unequal in gm

With the P pair at W = 40 um the N-only end had 1.18 times the mid-rail gm
and the P-only end 0.95 times (input stage alone, tt, DC sweep of VCM). At
IN = 0 the square-root loop gives IP of about 3.5 Iref rather than 4 Iref,
because M125 at zero current still has a gate voltage well above the square
law's. The P pair was widened to 60 um, which put both ends at 1.09 to 1.10
times the mid-rail gm at tt. In the whole amplifier the P-only end then still
had 0.95 times the mid-rail UGF (openloop, tt), so the P pair went to 68 um,
which holds the UGF within 0.977 to 1.029 of its mid-rail value at tt.

## Phase margin lost where the P pair works

In the whole amplifier the follower's phase margin was 48.5 degrees at
mid-supply and 53 degrees at 0.3 V, against 68 degrees where only the N pair
works (loop, tt), and a 50 mV step overshot by 28% (step, tt). The P pair at
68/8 um had a gate capacitance of about 0.55 pF a device, which put its fT near
12 MHz and loaded its tail node heavily, so the common-mode part of the signal
reached the summing stage late. The P pair was cut to 34/4 um at the same W/L.
The lowest margin rose to 57.5 degrees and the overshoot fell to 16.5%, with
the mid-rail offset spread unchanged (sigma 1.38 mV over 50 seeds).

## Phase margin at ff_hot

With 2 x 1.1 pF of Miller capacitance the follower's lowest phase margin was
53.9 degrees at ff_hot (loop, mid-supply), against 55 degrees. The output
pole, about 13 MHz with 60 uA in the output pair and 12 pF of load, sits too
close to a 5 MHz UGF there. Each capacitor was raised to about 1.25 pF. The
lowest margin became 58.5 degrees at ff_hot and 61.4 degrees at tt, and the
lowest loop UGF 4.38 MHz at ff_hot (loop, stand-in test multiplexer of pass
gates while the real one was being built).

## Operating point of the whole circuit not found

With the test multiplexer in place, ngspice found no operating point for any
bench whose input sat at mid-supply (every tt bench but follow and step failed
with "timestep too small" after gmin and source stepping). The blocks each
converged alone. Four changes, each tried by bisecting the netlist, brought
it back:
- The level shifters were latches held in reset by a latching VDDD detector.
  Both are bistable, so they are now ratioed shifters (a weak PMOS load against
  an input NMOS in series with an NMOS gated by VDDD), which also give a low
  output while VDDD is absent.
- The interlock waited on the actual gate drives of the other switches, which
  closed loops through the logic. It is now feed-forward from the shifted
  lines, with the delay stage still holding the pin gates' closing back.
- The idle ladder floated between two open switches. The bottom device is now
  always on, so the ladder sits at VSSA through its resistors.
- Short rppd straps joined ports that are one net (MCP to DNP, VABP to IABP).
  They are gone, and the nets are joined in the top level.
Even so, gmin stepping still failed and source stepping missed points of the
open-loop sweep at ff_hot and some mismatch samples, where ngspice's transient
fallback returned a wrong point with OUT at a rail. The test multiplexer's
weak devices made it worse: pin gate drivers of 0.3/1 um, shifter loads of
0.3/30 um and a 0.3/60 um delay device left their nodes barely driven while
the solver stepped, so the pin gates, and with them the amplifier's loop,
stayed undecided. With drivers of 2/0.6 and 4/0.5 um, loads of 0.5/10 um and
a 0.5/20 um delay device most points converge. What remains is handled in the
sign-off options: a 1e9 Ohm shunt on every node, 1000 first iterations and no
gmin stepping. The offset bench now starts from a supply ramp instead of an
operating point. In a run of it alone (offset, tt, 50 samples) every sample
converged, but in the whole sign-off run 2 of 50 still stop in the ramp, and
some open-loop points at tt and ss_cold are still not found, so those rows
stand in the pending list. A retry of a lost open-loop point from the last
good one was tried and did not bring them back. The root cause is not found,
and the shunt is a convergence aid that the circuit does not have.

## Current spike through INP after a reset at the high tap

Once the pin gate drivers were made strong, the pin gates closed about 25 ns
after the soft gate, before INP_INT had discharged, and the peak current
through INP's 1 kOhm reached 0.92 to 1.2 mA at every corner (tscan) against
the 100 uA of our own row. The delay capacitor was raised from 12 x 12 um to
40 x 40 um and the delay device lengthened to 20 um, so the soft gate has
several of its time constants to bring INP_INT to the pin first. The peak is
now 71 to 80 uA (tscan at tt, ss_cold and ff_hot) with 1.1 to 1.3 pC in all.

## Bus reading off by 10 mV at the low tap in P-only mode

The test scan read 9.97 mV of error at the low tap with PONLY, and the P pair
carried 57.9 uA instead of 40 uA (tscan, tt). M126 had its well at the P tail.
With PONLY at the low tap the limiter node rose well above the tail and
forward-biased M126's drain junction, which fed 18 uA into the P pair and
disturbed the input. M126's well now sits at VDDA. The error fell to 0.008 mV
and the selected pair carries 39.9 to 40.3 uA.
