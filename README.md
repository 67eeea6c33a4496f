# evlogq

evlogq is a quadrature current-mode oscillator hard macro for an optical-link transceiver on IHP
SG13G2. It delivers two class-A sink currents, I and Q, 90 degrees apart (Q lags I) near 10 MHz,
80 uA DC and 40 uA peak each, from a 2.5 to 3.0 V rail over -40 to 105 C. It is a log-domain loop
of two lossless npn13G2 integrators, biased by a delta-Vbe/rppd PTAT current so that
w0 = ln(8)/(R·sqrt(C1·C2)) follows R times C rather than temperature, with an amplitude servo.
There is no logic: the enable is a pin with a transistor-level receiver, so no logic bench, reset
test or digital flow applies.

## Block diagram

```
 en, iamp ──> [ptat_bias]  enable receiver, ΔVbe/rppd core (1:8), start-up, vcas0/vcas1 rails,
                  │        iamp input diode = iref
                  │  enb pg pc nc vcas0 vcas1 iref ──> every block
                  v
        ┌──────── ab = V(c1) + Vbe(I_B) (q2, a diode from c1) ──────────────┐
        │                                                                   v
 [integ_inv]  C1·V_T·dI_I/dt = I_B·(I_DC − I_Q) + I_I·I_d(vk)     [integ_ni]  C2·V_T·dI_Q/dt = I_B·(I_I − I_DC)
   │   │   ^    input diode carries 2·I_DC − I_Q                    │   │    │
   │   │   └──────────────── ba: copy of I_Q (sink) ─────────────────┘   │    │
   │   └─ ×8 pin stage ──> ioi                         ×8 pin stage ──> ioq  │
   └─ deti, detib ───────> [peak_det] <────────────────────── detq, detqb
                            vpk: one hold on four followers, the crests of I, −I, Q and −Q
                            (refreshed every T/4); vref: replica at an AC peak of I_DC/2
                              v
                         [servo_ota] ── vk ──> integ_inv's damping input (zero near nc)
```

Each leaf block is one hand-written SPICE subcircuit in cells/, with the reasons for its sizes
beside its devices; top/evlogq.spice joins them. The ports between blocks are described in
doc/interfaces.md, the design failures met so far in doc/design-notes.md, and the design
reviews' findings with the runs that cover them in doc/design_review.rst.

## Results

Figures are from the circuit of commit 1950804 (the floor on nn of design note 49 and
servo_ota's first stage of note 50), with integ_ni and integ_inv taken from their extracted
layouts and the other three blocks from their schematics, in CI's run of that commit on a clean
clone. osc and loopstep at tt, enable at every corner, settle and startup at slow, vce and tempco
at slow and fast, and servo_ac at every corner also ran by `signoff sim` of one bench at one
corner (`--samples 0`) on the same circuit, and read the same; en_low and en_high at tt, which
the review does not set there, come from that enable run alone. The rows of each drawn cell alone
come from `signoff run signoff/integ_ni.toml` and `signoff run signoff/integ_inv.toml` in that CI
run. Corners: tt (2.75 V, 27 C), slow (ss, 2.5 V, -40 C, res/cap/hbt wcs), fast (ff, 3.0 V,
105 C, bcs).

| row | limit | tt | slow | fast | status |
|---|---|---|---|---|---|
| freq, freq_tt | 7.5 to 12.5 MHz | 9.492 | no figure (osc not settled, drift 2.49%) | no figure (drift -1.88%) | pending at slow and fast |
| freq_tempco | ≤ 4 % | 1.76 | 2.11 | 1.62 | met |
| freq_low_temp, freq_high_temp (R16) | 7.5 to 12.5 MHz | 9.33 to 9.59 | 7.66 to 7.93 | 11.51 to 11.81 | met |
| thd_i, thd_q | ≤ 1 % | 0.478, 0.365 | no figure | no figure | met at tt, pending at slow and fast |
| quad | ≤ 2 deg | 0.825 | no figure | no figure | pending at slow and fast |
| quad_mismatch | ≤ 2 deg, 30 seeds | 5 seeds settled (0.88, 1.06, 1.28, 1.56 and 2.24 deg, the last at a 2.5 uA peak); 16 drifting (8 of them by 1.2 to 2.7%); 7 not oscillating; 2 under 32 cycles (design notes 49, 50) | | | pending |
| peak_i, peak_q | 34 to 46 uA | 40.50, 40.61 | no figure | no figure | pending at slow and fast |
| settle | ≤ 10 us, slow | | 3.79 | | met |
| idd | ≤ 1.6 mA, tt | 0.351 | | | met |
| loop_overshoot | ≤ 25 % | no figure (still drifting, 0.342 uA) | 9.51 | 1.92 | pending at tt |
| bias_start | ≤ 2 us | 0.297 | 0.328 | 0.284 | met |
| model_freq | ≤ 3 % | no model yet | | | pending |
| thd_i_stretch, thd_q_stretch | ≤ 0.5 % (stretch) | 0.478, 0.365 | | | met |
| quad_stretch | ≤ 1 deg (stretch) | 0.825 | | | met |
| servo_pm (R10, R11, R18) | ≥ 65 deg | 67.4 | 72.4 | 65.9 | met |
| npn_vce_max (R5) | ≤ 1.5 V, fast | | (1.66) | 1.47 | met |
| npn_vce_min (R5) | ≥ 0.3 V, slow | | 0.444 | (0.264) | met |
| npn_veb_rev | ≤ 1.2 V, fast | | (0.233) | 0.345 | met |
| start_m (R4) | ≤ 0.65, slow | | 0.557 | | met |
| idd_disabled (R9) | ≤ 1 uA | 0.0017 | 0.0004 | 0.0068 | met |
| iamp_disabled (R9) | ≤ 1.2 V | 0.726 | 0.810 | 0.621 | met |
| en_low (R6) | ≤ 1 uA at 0.3·vdd | 0.060 | 0.0090 | 0.165 | met |
| en_high (R6) | 34 to 46 uA at 0.7·vdd | 39.9 | 36.6 | 48.6 | missed at fast, pending |
| pin spike at enable (R15, figure) | 1.25·DC + AC peak | 123.1 (bound 140.2) | 123.4 (bound 136.1) | 127.3 (bound 149.9) | within |
| integ_ni damping (R2), integ_ni alone, extracted | ≤ 0.5 deg | 0.242 | 0.201 | 0.240 | met |
| integ_inv ugf, integ_inv alone, extracted | 6.5 to 13.5 MHz | 9.19 | 7.65 | 11.25 | met |

Figures in brackets are from corners that the row does not name. Planted faults: swap_pins
(top level, I and Q swapped) must fail spec:quad; no_kick (the kick cap left out of integ_ni's
schematic and drawing) must fail spec:settle; layout_swapped_finger (integ_ni's drawing) must
fail lvs. Every unmet row stands in signoff/pending with its reason.

On the schematic (osc with every block from its schematic, servo_ota as committed but m6 at
4.08 um, and xmds at 1.95 um, before the trim of design note 40) the macro read at tt
9.572 MHz, THD 0.553 / 0.551%, quad 0.249 deg, peak 40.61 / 40.68 uA; at slow 7.989 MHz,
0.598 / 0.651%, 0.291 deg; at fast 11.643 MHz, 0.852 / 0.937%, 0.209 deg. One step earlier
(sa and sb still held low) settle read 1.46 us and start_m 0.56 at slow. The drawn core
moves the plant's balance (design notes 40, 41 and 44); its first pin stage doubled the THD
(note 42), which the pin stage of note 43 takes back.

CI: on this 8-core machine a clean clone of commit 1950804 ran `.ci/run` with an empty HOME in
119 minutes: 39 tests passed, integ_ni and integ_inv ended in SIGNOFF PASS (the planted layout
fault caught by lvs), and the macro in SIGNOFF OPEN, every failure listed in signoff/pending
(the fault no_kick caught; swap_pins pending). The run is far past CI's 30-minute aim: the osc
runs of the drawn core take about 15 to 25 minutes each on the loaded machine, against about 7
on the schematic, and the 30 seeds are most of the run. The osc deck's 0.5 ns step is the
largest lever: design note 39 kept it because 1 ns moved THD at fast by 0.04% when THD there
stood at 0.9%.

## Tools

The project needs `signoff` (the project's sign-off, on PATH), ngspice 45, Magic (which draws
the core; signoff also runs Netgen and KLayout for LVS and DRC) and the IHP SG13G2 kit under
$PDK_ROOT, with python3 (numpy, matplotlib, pytest). The last line of `signoff run` is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every check that failed is
listed, with its reason, in signoff/pending, which CI prints.

## Set-up and use, on a fresh machine

The main job, one simulation of the osc bench at the typical corner (it installs the Python
packages it needs first and draws the core, which the macro takes from its extracted layout):

    make sim BENCH=osc CORNER=tt

The tests: the project's own tests, the pending list, then the drawing of the core and the
whole sign-off of integ_ni alone, integ_inv alone and the macro (what CI runs, through .ci/run):

    make test

.ci/run installs the Python packages (and make, if missing), runs `make test` with an empty HOME,
fails on SIGNOFF FAIL or ERROR, and prints its wall minutes and its CPU-minutes (user and system
time of all it ran) against the budget of 200. Both commands work in a clone with nothing beside
it: signoff run compares the locked rows with ../shared/lock only where that folder exists.

Other targets: `make sim BENCH=NAME CORNER=tt|slow|fast` for any bench of signoff/evlogq.toml
(osc, settle, tempco, loopstep, startup, enable, vce, servo_ac), `make seeds BENCH=osc` for the 30
mismatch seeds, `make step-check` for osc at a 0.25 ns step at each corner (the reference for
the bench's own step), `make loop` for the amplitude loop's design benches (plant, servo_ac) at
every corner, `make blocks` for the block benches of peak_det and ptat_bias, `make layout` to draw
integ_ni and integ_inv, `make layout-png` for their pictures, `make signoff`, and `make vce-deck`
after a cell gains or loses an NPN (benches/vce.sp is generated).

## Drawn core

integ_ni and integ_inv, each with its state capacitor, mirrors and pin stage, are drawn in Magic
by one Tcl script a cell (layout/integ_ni.tcl, layout/integ_inv.tcl; `make layout` writes
build/layout/). The MOS devices, rppd bars and MIM caps come from the kit's Magic generators and
the npn13G2 from the kit's own cell in sg13g2_pr.gds, read read-only. Each script places the
devices in rows with a routing channel beside each row and draws every wire itself; there is no
router. The npn rows are mirrored about their middle with a dummy at each end, and the matched
P mirrors are split into fingers in common-centroid order. Sizes and wiring are from `signoff
run signoff/integ_ni.toml` and `signoff run signoff/integ_inv.toml` (lvs and pex) in CI's run of
commit 1950804, and the pictures from the same drawings (`make layout-png`).

| cell | size | extracted wiring | picture |
|---|---|---|---|
| integ_ni | 158.1 × 77.8 um (12,300 um²) | 468 fF | doc/integ_ni_layout.png |
| integ_inv | 98.3 × 115.4 um (11,345 um²) | 807 fF | doc/integ_inv_layout.png |

signoff/integ_ni.toml and signoff/integ_inv.toml judge each cell alone (kind analog): DRC in
the kit's KLayout deck, LVS by Magic and Netgen, extraction of capacitance, and one row on the
extracted cell (integ_ni's damping angle, integ_inv's unity-gain frequency). The planted layout
fault layout_swapped_finger (one finger of integ_ni's detector copy drawn on the P diode's cascode)
must fail lvs. In signoff/evlogq.toml both cells are taken from their extracted netlists in
every bench of the macro.

Magic's extracted netlist carries no instance parameter, so its npn13G2 run with the kit's
default selft=1 (self-heating on), where the schematics set selft=0 (the kit's self-heating
network gives NaN at zero current, where the disabled state puts every NPN). The macro's benches
converge with it, more slowly at -40 C; design note 40 gives its effect on the loop.

## Layout of the repository

| folder | what |
|---|---|
| cells/ | the five leaf blocks: ptat_bias, integ_inv, integ_ni, peak_det, servo_ota |
| layout/ | the Magic scripts of the drawn cells, and png.py, which renders their pictures |
| top/ | evlogq.spice, the macro |
| benches/ | the sign-off benches (plain ngspice decks) and their post scripts; benches/blocks/ holds block benches |
| signoff/ | evlogq.toml (the macro), integ_ni.toml and integ_inv.toml (each drawn cell alone), the locked evlogq.limits.toml, loop.toml and block_*.toml (design benches, not part of the sign-off), pending |
| tests/ | the project's own tests (pytest), tests/cases/ their inputs, tests/faults/ the planted faults |
| doc/ | interfaces, design notes, design review table |
