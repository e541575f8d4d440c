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

RESULTS_TABLE

## 3. Running

Two commands do all the set-up on a fresh machine of this kind (Debian, with
ngspice 45, the ASAP7 kit in `$PDK_ROOT` and `signoff` installed):

| command     | what it does                                                                 |
|-------------|------------------------------------------------------------------------------|
| `make loop` | installs the Debian packages below, runs the locked transistor loop at tt and prints its figures |
| `make test` | installs the Debian packages below and passes the measurement tests (pytest) |

`.ci/run` calls `make setup`, `make build` and `make test`, then
`signoff run` on every configuration in `signoff/`, and prints
`signoff/pending`.

The project needs the sign-off command `signoff` (`signoff help`), which
judges every figure against the locked limits in `signoff/pll.limits.toml`.
Only SIGNOFF PASS on its last line is signed off. SIGNOFF OPEN means that all
that failed stands in `signoff/pending`. Other make targets run one bench while
designing: `make osc`, `make bench BENCH=loop CORNER=ss`.

The Python measurement code runs on the system interpreter `/usr/bin/python3`
with Debian's `python3-numpy`, `python3-pytest` and `python3-matplotlib`,
which `make setup` installs.

## 4. Repository

| folder      | contents                                                         |
|-------------|------------------------------------------------------------------|
| `circuits/` | one hand-written SPICE subcircuit a block                        |
| `benches/`  | plain ngspice decks of the benches                               |
| `model/`    | behavioural blocks of the first loop (start of the loop model)  |
| `sim/`      | Python bench runners and measurement code                        |
| `tests/`    | pytest tests of the measurement code, with inputs in `tests/cases/` |
| `signoff/`  | sign-off configuration, locked limits and the pending list      |
| `doc/`      | design notes, design review, failure notes and plots            |
