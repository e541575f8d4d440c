<!-- ========================================================================
     README.md  phorxclock, 24-phase 4 GHz receive-clock PLL
     ======================================================================== -->

# phorxclock

phorxclock is an integer-N charge-pump PLL on ASAP7 low-threshold FinFETs at
0.7 V. It multiplies a 250 MHz reference by 14, 16 or 18 to 3.5, 4.0 or 4.5 GHz
and gives 24 clock phases at 15-degree steps to the phase pickers of a
quad-lane receiver. The oscillator is a capacitively coupled triple-ring
oscillator: three rings of four differential cells whose common-source nodes
are tied by coupling capacitors, so the rings lock 60 degrees apart. Each
phase passes through its own CML-to-CMOS converter into 10 fF. This is a
pre-layout design on predictive models.

## 1. Block diagram

```
                 up,dn   +--------+  vctrl   +----------+ vbp,vbf,vbn +------------------+ 12 x diff +-----------+
  ref 250 MHz -->+-----+>| pump 1 |----+---->| replica  |------------>| TRO: 3 rings x 4 |---------->| 24 x CML  |--> ph[0..23]
                 | PFD |  +--------+   === C1 | bias amp |<-- vbp -----| cells, Cc on cs  |           | to CMOS   |   10 fF each
           fb -->+-----+>| pump 2 |----------+--> vbp    |             | nodes, band DAC  |           +-----+-----+
           ^              +--------+          +----------+             +--------^---------+                 | ph[0], order taps
           |      +---------------+   +--------+                                 | band, ring release      |
           +------| 7/8/9 counter |<--| TSPC/2 |<--------------------------------+-------------------------+
                  +---------------+   +--------+
```

## 2. Results

The following table gives each row of the specification as it stands. Figures
come from the schematic (the hand-written netlists of `circuits/` with 0.15 fF
wire loads and 10 fF phase loads) and name their bench and corner. They are
from the fresh-clone run of `.ci/run` at revision 58ca763, with the stronger
dummy follower in the pumps, which gave the same loop and step figures as the
hand runs of 2f1ef21. The fresh-clone run of b80a135, with the wider order
samplers, gave the same figures to the digits shown here (the largest moves 0.012 dB of spur at ff and 0.03 deg of margin at ff). CI repeats them on every landing. The osc and spacing
benches run at a 2 ps maximum step, the model, loop and step benches at 1 ps.
Rows that are not met or not built stand in `signoff/pending` with their
reason. The datasheet (`doc/datasheet.rst`) gives ports, modes and
registers, and every row's figure and margin at tt, ss and ff both at these
loads and with every wire load doubled.

| row | limit | figure | run | status |
|---|---|---|---|---|
| range_low | at most 3.5 GHz | 2.81 GHz (worst, ff) | osc bench, tt ss ff, schematic | met |
| range_high | at least 4.5 GHz | 5.06 GHz (worst, ss) | osc bench, tt ss ff, schematic | met |
| band_overlap | at least 5 % | 34.9 % (worst, ff) | osc bench, tt ss ff, schematic | met |
| release_order | 1 | 1 at every corner | osc bench, tt ss ff, schematic | met |
| order_decode | 8 states | 8 at every corner | osc bench, tt ss ff, schematic | met |
| drift_margin | at least 0 % | 7.7 % (worst, ff) | osc bench, tt ss ff, schematic | met |
| phase_spacing | at most 2.0 ps | 3.49 ps at tt, 4.81 ps at ss, 3.84 ps at ff | spacing bench, seeds 1 to 8, schematic | pending |
| lock_tt | locked | 1 (slope 0.033 ps a cycle) | loop bench, tt, transistor run, schematic | met |
| lock_all | locked at every corner | 1 at tt, ss and ff | loop bench, tt ss ff, transistor run, schematic | met |
| lock_settled | at most 0.1 ps a cycle | 0.033 (tt), 0.008 (ss), 0.079 (ff) | loop bench, transistor run, schematic | met |
| static_phase_error | at most 20 ps | 4.22 ps (tt), 14.59 ps (ss), 5.86 ps (ff), worst mismatch seed; at ss read in band 6, while the band search with the bias block's own hold preset lands one band lower at ss, where the error is larger and has not been run | loop bench, transistor run, schematic | met |
| ref_spur | at most -32 dBc | -50.5 dBc (tt), -49.2 dBc (ss), -63.9 dBc (ff) | loop bench, transistor run, schematic | met |
| power | at most 20 mW at tt | 9.18 mW | loop bench, tt, transistor run, schematic | met |
| model_agreement | at most 20 % | 1.49 % (tt), 3.52 % (ss), 0.43 % (ff) | step bench, schematic against the model with the seed's pump gains | met |
| model_agreement_relative | at most 20 % | 4.42 % (tt), 9.53 % (ss), 0.84 % (ff) | step bench, as above | met |
| bandwidth_low, bandwidth_high | 8 to 14 MHz | 9.18 MHz (ss) to 11.09 MHz (ff) over N = 14, 16, 18 | model bench, tt ss ff, model fitted to the schematic with no mismatch | met |
| phase_margin | at least 55 deg | 70.4 deg (ff) | model bench, tt ss ff, model fitted to the schematic with no mismatch | met |
| lock_time | at most 3 us | 1.787 us at N = 16, every corner | model bench, cold start with the RTL in d_cosim, model fitted to the schematic | met |
| lock_time_all_ratios | at most 3 us | 1.787 us worst over N = 14, 16, 18, every corner (1.515 us at ss, N = 18) | model bench, as above | met |
| logic_bench | 0 failures | 0 over 13 cases | logic bench, RTL inside the model fitted at tt | met |
| logic_cases | at least 8 | 13 | logic bench | met |
| logic_reset | 0 unknown outputs | 0 | logic bench, Icarus reset test | met |
| jitter | at most 4 ps rms | 2.73 ps (tt), 2.93 ps (ss), 2.51 ps (ff), an estimate | model bench, noise budget from kicks and .noise at N = 16, model fitted to the schematic | met |
| jitter_stretch | at most 3 ps rms | 2.93 ps at ss, as above | as above | met |
| coupling_gain | no limit | 10.39 dB (tt), 5.96 dB (ss), 14.09 dB (ff), one ring of four cells against twelve | as above | printed |
| route_violations | 0 | 0 | flow bench, the logic through the stock OpenROAD flow on asap7, routed (hand run of 9c26156) | met |
| setup_slack | at least 0 ns | 1.300 ns (slow corner, fb domain at 1900 ps) | flow bench, worst of the slow and fast Liberty corners, 5 % derate (same run; 1.896 ns in the release run of ee1a173, with fb at 2500 ps) | met |
| hold_slack | at least 0 ns | 0.0192 ns (fast corner) | flow bench, as above, repaired with a 20 ps hold margin (same run; 0.0217 ns in the release run) | met |
| flow_derate | at least 5 % | 5 % | flow bench, read from the flow's final constraints (same run) | met |

The release run of revision ee1a173 (`signoff run signoff/pll.toml
--release`, 8 cores) gave every row above to the digits shown, the flow's
slacks as noted in the table (its fb clock was then constrained at 2500 ps,
under the fastest fb at ff, and revision 9c26156 constrains it at 1900 ps). Its verdict is SIGNOFF FAIL, because the release bars allow no open
item and phase_spacing is open: 27 of the 28 specification items pass, and
the faults check passes with all four planted faults caught (section 3).
phase_spacing has three recorded attempts and an analysis that puts it out
of reach without a trim at this supply and power (design notes, section 19);
it is printed as unmet with its best figure, 4.78 ps at ss, in
`signoff/pending`. The release run took 62.5 minutes of wall time, 42.6 of them for the
benches and 19.9 for the faults, and 436.1 CPU minutes, 108.3 of them in the
faults' reruns.

A run counts as locked only when the last 15 reference-to-feedback offsets
lie within 5 ps of their mean and their fitted slope is under 0.1 ps a cycle.
The bandwidth and phase margin come from the loop model, fitted at each corner
to transistor runs of the blocks and closed on a 40 ps reference step at
N = 14, 16 and 18. The design notes (sections 5, 7 and 8) give the whole
record.

Other figures of the same runs follow.

| figure | value | run |
|---|---|---|
| gain from vbp alone near 4 GHz | -7.3 GHz/V (tt, band 3) | osc bench, schematic |
| gains with the other bias node held, vbp and vbn | -8.57 and +17.19 GHz/V (tt) | kick runs of the model bench, schematic, hand run of 8b7c927 |
| free-running TRO phase noise at 1 MHz | -87.9 (tt), -85.7 (ss), -89.1 (ff) dBc/Hz | as above |
| jitter figure of merit | -221.6 dB at 2.73 ps and 9.18 mW (tt) | model bench and loop bench |
| its compression over a 20 uA kick | 55 to 71 % | osc bench, tt ss ff, schematic |
| gain from vctrl at the preset | -7.2 to -10.0 GHz/V | osc bench, tt ss ff, schematic |
| vctrl-to-vbp gain, vbp output resistance | 0.53, 4.02 kOhm | osc bench, tt, schematic |
| ring-to-ring error per 1 % of tail skew | 0.33 ps (tt), 0.68 ps (ss) | osc bench, schematic |
| peak of the release enables | 0.760 V at ff (0.735 V supply) | osc bench, schematic |
| CPU minutes a corner, tt / ss / ff | osc 13.8 / 12.9 / 15.2, spacing 5.6 / 5.3 / 5.2, model 10.0 / 9.2 / 10.3, loop 44.8 / 38.5 / 46.3, step 31.9 / 27.6 / 34.3 | `.ci/run` in a fresh clone of ec43dbd, 8 cores shared |
| the same at 6ac01e4 | osc 22.8 / 21.6 / 24.3, spacing 8.5 / 8.3 / 9.3, model 18.6 / 15.8 / 17.4 (with three cold starts of 0.4 to 0.5 CPU minutes each), loop 73.5 / 66.0 / 76.1, step 53.7 / 47.9 / 56.9, logic 12.8 (tt alone) | `.ci/run` in a fresh clone of 6ac01e4, 8 cores shared |
| the same at 8d70bf8 | osc 13.7 / 13.0 / 15.0, spacing 5.4 / 5.1 / 5.5, model 18.8 / 16.4 / 17.8 (with the noise budget), loop 43.3 / 37.8 / 45.3, step 31.9 / 27.5 / 34.0, logic 8.1 (tt alone) | `.ci/run` in a fresh clone of 8d70bf8, 8 cores shared with hand runs |
| the same at 58ca763 | osc 14.5 / 13.5 / 15.6, spacing 5.1 / 4.9 / 5.0, model 19.5 / 18.1 / 18.7, loop 41.2 / 36.6 / 44.0, step 32.2 / 26.5 / 33.3, logic 8.4 (tt alone) | `.ci/run` in a fresh clone of 58ca763, 8 cores |
| whole sign-off run with the four faults | 62.5 minutes of wall time on 8 cores (436.1 CPU minutes: benches 327.8, faults 108.3) at ee1a173, the release run | `signoff run --release` in a scratch copy of ee1a173 on a quiet machine |
| whole sign-off run | 47.0 minutes of wall time on 8 cores (347.5 CPU minutes) at a6773bd and 43.9 minutes (337.1 CPU minutes) at 58ca763, both on a quiet machine, so the 45-minute limit of the benches alone held only on a good run; 50.8 minutes (338.6 CPU minutes) at 8d70bf8 with hand runs sharing the machine; 72.3 minutes (533.6) at 6ac01e4; 43.7 minutes (310.9) at ec43dbd | `.ci/run` in fresh clones of those revisions |

The three plots below are drawn by `sim/plots.py` (`make plots`) from the
hand runs of revision 0b486ed at tt (osc bench at 2 ps, loop and step
benches at 1 ps), and are committed as generated files. The lock plot shows the settling
run and then the transistor run of the loop bench.

![Tuning at tt](doc/tuning_tt.png)
![Lock from a phase step at tt](doc/lock_tt.png)
![Step response at tt, transistor loop and model](doc/step_tt.png)

The phase-noise plot is drawn by the same script from the noise budget of the
hand run of bench model at ss, the worst corner, at revision 8b7c927. The
random jitter is an estimate from impulse sensitivities and device noise,
because ngspice's devices are silent in transient (design notes, section 14).

![Phase noise by source at ss](doc/phase_noise.png)

## 3. Planted faults

Sign-off plants four faults, each a patch in `tests/faults/` applied to a
copy of the project, whose first lines say that it is a deliberate test bug.
Each must turn a row that passes into one that fails. The following table
gives each with what caught it in the release run of ee1a173.

| fault | slip | caught by | figure with the fault | rerun CPU minutes |
|---|---|---|---|---|
| pump2_four_units | pump 2's seven always-on units drawn with four units' fins | bandwidth_low (model bench) | 6.82 MHz at ss, 7.88 MHz at most over tt, ss, ff (limit 8) | 53.1 |
| order_taps_swapped | the order samplers' data taps of rings 1 and 2 swapped in the core | order_decode (osc bench) | 0 of 8 states at every corner | 41.5 |
| logic_any_order | the sequencer takes any order code as the named order | logic_bench (logic bench) | 2 failures | 8.4 |
| flow_swapped_derate | early and late derate swapped in the flow's constraints | flow_derate (flow bench) | -5 % | 5.3 |

The costs and the choice of benches are in the design notes, section 18.

## 4. Running

Two commands do all the set-up on a fresh machine of this kind (Debian, with
ngspice 45 and its Icarus bridge for d_cosim, Icarus Verilog 13, Yosys with
read_slang, OpenVAF, the ASAP7 kit in `$PDK_ROOT` and `signoff` installed):

| command     | what it does                                                                 |
|-------------|------------------------------------------------------------------------------|
| `make loop` | installs the Debian packages below, runs the locked transistor loop at tt and prints its figures |
| `make test` | installs the Debian packages below and passes the measurement tests (pytest) |
| `make seeds` | runs the pump bench over seeds 1 to 8 at each corner's loop bias, to name the worst seed in `sim/bench_loop.py` |
| `make ratios` | runs the loop bench at N = 14 and 18 (3.5 and 4.5 GHz) at `CORNER` |
| `make crossings` | runs the osc, spacing and model benches where the operating ranges cross, outside CI, and writes their summary, Crossings of the operating ranges (`WIRE_SCALE=2` for the same with every wire load doubled, last run at eb9dfb5) |
| `make doubled` | runs every specification row with every wire load doubled (`signoff run --only spec -D wire_scale=2` into `build/doubled`), outside CI, and writes the summary Every wire load doubled and the row table of the datasheet; `NORMAL` names the normal-load run folder |
| `make step-check` | runs `BENCH` at `CORNER` at a maximum step of `STEP_PS` (1 ps by default), to compare it with the bench's own step |
| `make flow` | runs the logic through the kit's OpenROAD flow (bench flow) in `build/flow`, in a fresh work folder |
| `make rtl` | compiles the logic and its benches in Icarus, runs the RTL smoke bench and checks synthesis in Yosys (part of `make build`) |

`.ci/run` calls `make setup`, `make build` and `make test`, then
`signoff run` on every configuration in `signoff/`, and prints the CPU
minutes of every bench at every corner, of each planted fault's reruns,
their sums, the sign-off run's wall time and `signoff/pending`.

The project needs the sign-off command `signoff` (`signoff help`), which
judges every figure against the locked limits in `signoff/pll.limits.toml`.
Only SIGNOFF PASS on its last line is signed off. SIGNOFF OPEN means that all
that failed stands in `signoff/pending`. Other make targets run one bench while
designing: `make osc`, `make bench BENCH=loop CORNER=ss`.

The Python measurement code runs on the system interpreter `/usr/bin/python3`
with Debian's `python3-numpy`, `python3-pytest` and `python3-matplotlib`,
which `make setup` installs.

## 5. Repository

| folder      | contents                                                         |
|-------------|------------------------------------------------------------------|
| `circuits/` | one hand-written SPICE subcircuit a block                        |
| `benches/`  | plain ngspice decks of the benches                               |
| `model/`    | loop model (Verilog-A oscillators, XSPICE detector and dividers, pump tables, hold preset, cold-start deck) and the first loop's stand-ins in `model/bhv` |
| `rtl/`      | the control logic in SystemVerilog, one module a file                  |
| `tb/`       | the logic's reset test, its smoke bench and its d_cosim wrapper        |
| `sim/`      | Python bench runners and measurement code                        |
| `tests/`    | pytest tests of the measurement code, with inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `flow/`     | configuration and constraints of the logic in the kit's OpenROAD flow |
| `signoff/`  | sign-off configuration, locked limits and the pending list      |
| `doc/`      | datasheet, design notes, design review, failure notes, the crossing and wire-load summaries, and plots |
