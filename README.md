# evlogq

evlogq is a quadrature current-mode oscillator hard macro for an optical-link transceiver on IHP
SG13G2. It delivers two class-A sink currents, I and Q, 90 degrees apart (Q lags I) near 10 MHz,
80 uA DC and 40 uA peak each, from a 2.5 to 3.0 V rail over -40 to 105 C. It is a log-domain loop
of two lossless npn13G2 integrators, biased by a delta-Vbe/rppd PTAT current so that
w0 = ln(8)/(R·sqrt(C1·C2)) follows R times C rather than temperature, with an amplitude servo.
There is no logic: the enable is a pin with a transistor-level receiver, so no logic bench, reset
test, OpenROAD flow or logic fault applies. The datasheet is doc/datasheet.md; the Verilog-A
model is models/evlogq.va, and its long records are in doc/records.md.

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

The table gives the drawn core's figures: integ_ni and integ_inv are taken from their extracted
layouts and ptat_bias, peak_det and servo_ota from their schematics. They are from CI's run of
commit 4476466 on a clean clone (the commit after it changes only the docs, the plots and the
pending list); its transistor figures are those of commit c6a2547's run, row for row and seed
for seed. The rows of each drawn cell alone come from `signoff run signoff/integ_ni.toml` and
`signoff run signoff/integ_inv.toml` in the same run, and the model's rows from the model bench
in it (models/evlogq.va against the transistors, each from its own block decks and run). osc steps at
1 ns at tt and slow and 0.4 ns at fast (design note 64). Corners: tt
(2.75 V, 27 C), slow (ss, 2.5 V, -40 C, res/cap/hbt wcs), fast (ff, 3.0 V, 105 C, bcs). How each
figure got where it is, and the block benches behind the amplitude loop, are in the design notes
(52 to 62 for the four-phase detector, 63 to 67 for CI's time and the mismatch runs).

| row | limit | tt | slow | fast | status |
|---|---|---|---|---|---|
| freq, freq_tt | 7.5 to 12.5 MHz | 9.486 | 7.922 | 11.547 | met |
| freq_tempco | ≤ 4 % | 1.83 | 2.15 | 1.64 | met |
| freq_low_temp, freq_high_temp (R16) | 7.5 to 12.5 MHz | 9.31 to 9.60 | 7.64 to 7.92 | 11.53 to 11.84 | met |
| thd_i, thd_q | ≤ 1 % | 0.588, 0.434 | 0.185, 0.151 | 0.875, 0.680 | met |
| quad | ≤ 2 deg | 0.481 | 0.176 | 1.031 | met |
| quad_mismatch | ≤ 2 deg, 30 seeds | 18 of 30 seeds read a figure: 15 within 2 deg (0.04 to 1.27 deg), and seeds 15, 27 and 30 at 12.4, 4.8 and 4.1 deg with pin I clipping (THD 57, 23 and 22%); 9 still drifting across the window (1.7 to 118%), 2 with no cycle in it and 1 with 29 (design notes 58, 65 and 67: three attempts recorded) | | | pending |
| peak_i, peak_q | 34 to 46 uA | 40.17, 40.15 | 40.06, 40.13 | 40.77, 40.65 | met |
| env_settle (R23) | ≤ 7 us | 2.29 | 6.41 | 6.09 | met |
| vk_ripple (R25) | ≤ 6 mV p-p | 1.11 | 1.87 | 1.26 | met |
| settle | ≤ 10 us, slow | | 1.55 | | met |
| idd | ≤ 1.6 mA, tt | 0.395 | | | met |
| loop_overshoot | ≤ 25 % | 5.32 | 2.91 | 3.54 | met |
| bias_start | ≤ 2 us | 0.295 | 0.325 | 0.282 | met |
| model_freq | ≤ 3 % | no model yet | | | pending |
| thd_i_stretch, thd_q_stretch | ≤ 0.5 % (stretch) | 0.588, 0.434 | | | missed for I (stretch, gates nothing) |
| quad_stretch | ≤ 1 deg (stretch) | 0.481 | | | met |
| servo_pm (R10, R11, R18, R24) | ≥ 65 deg | 68.4 | 69.7 | 66.9 | met |
| servo_fc (R24) | ≥ 200 kHz | 217.6 | 212.2 | 229.8 | met |
| npn_vce_max (R5) | ≤ 1.5 V, fast | | (1.60) | 1.351 | met |
| npn_vce_min (R5) | ≥ 0.3 V, slow | | 0.444 | (0.281) | met |
| npn_veb_rev | ≤ 1.2 V, fast | | (0.575) | 0.393 | met |
| start_m (R4) | ≤ 0.65, slow | | 0.549 | | met |
| idd_disabled (R9) | ≤ 1 uA | 0.0011 | 0.0022 | 0.0080 | met |
| iamp_disabled (R9) | ≤ 1.2 V | 0.726 | 0.810 | 0.621 | met |
| en_low (R6) | ≤ 1 uA at 0.3·vdd | (0.059) | 0.011 | 0.166 | met |
| en_high (R6) | 34 to 46 uA at 0.7·vdd | (40.2) | 39.9 | 41.2 | met |
| pin spike at enable (R15, figure) | 1.25·DC + AC peak | 124.5 (bound 140.2) | 125.2 (bound 138.9) | 125.3 (bound 142.2) | within |
| integ_ni damping (R2), integ_ni alone, extracted | ≤ 0.5 deg | 0.451 | 0.428 | 0.438 | met |
| integ_inv ugf, integ_inv alone, extracted | 6.5 to 13.5 MHz | 9.256 | 7.684 | 11.36 | met |
| model_freq, model_freq_ends: model against transistors | ≤ 3 % | 0.26 | 0.51 | 0.11 | met |
| model_settle: the model's envelope within 10% after en | ≤ 10 us, tt | 5.31 | | | met |
| model_loop_overshoot: the model after loopstep's iamp step | ≤ 25 %, tt | 13.8 | | | met |

Figures in brackets are from corners that the row does not name. Planted faults: swap_pins
(top level, I and Q swapped) must fail spec:quad; no_kick (the kick cap left out of integ_ni's
schematic and drawing) must fail spec:settle; long_release (integ_inv's release sink 20 um long
in place of 2 um, schematic and drawing) must fail spec:settle; servo_rz (servo_ota's Rz one
rppd unit in place of ten) must fail spec:model_settle, a figure that the model computes from
servo_ota's block deck; layout_swapped_finger (integ_ni's drawing) must fail lvs. no_kick no
longer fails settle, because the faster loop grows the oscillation from the release itself
(6.28 us at slow in `signoff sim` of the patched copy), and stands pending as a listed miss;
long_release is its successor (design note 77). Every unmet row stands in signoff/pending with its reason.

CI: the clean clone's `.ci/run` of commit 4476466 ran with an empty HOME on this 8-core
machine, idle but for it, eight simulations at a time: the tests passed (75), integ_ni and
integ_inv ended in SIGNOFF PASS, and the macro ended in SIGNOFF OPEN, with the spec check's only
miss quad_mismatch and the faults check's only miss no_kick, both in signoff/pending; swap_pins,
long_release and servo_rz were caught (quad 179 deg, settle 10.94 us, model_settle 23.17 us).
It printed 38 wall minutes and 213.0 CPU-minutes against a budget of 200 (220.1 for commit
059c277, with integ_ni's cell bench shorter; 206.7 in 36 wall minutes for commit 85438bd, which reads every figure the same), and stands pending as ci_cpu: the model bench at
three corners and the two new faults added about 15 (design note 79). The 30 seeds cost 112
of it, at most 5.7 minutes a seed, and no single run more than 8.7 (osc at fast, at 0.4 ns).

## Tools

The project needs `signoff` (the project's sign-off, on PATH), ngspice 45, OpenVAF (which
compiles the Verilog-A model), Magic (which draws the core; signoff also runs Netgen and KLayout
for LVS and DRC) and the IHP SG13G2 kit under $PDK_ROOT, with python3 (numpy, matplotlib,
pytest). The last line of `signoff run` is the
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
(osc, settle, tempco, loopstep, startup, enable, vce, servo_ac, model), `make seeds BENCH=osc` for the 30
mismatch seeds, `make step-check` for osc at a 0.25 ns step at each corner (the reference for
the bench's own step), `make loop` for the amplitude loop's design benches (plant, servo_ac) at
every corner, `make blocks` for the block benches of peak_det and ptat_bias, `make layout` to draw
integ_ni and integ_inv, `make layout-png` for their pictures, `make signoff`, `make vce-deck`
after a cell gains or loses an NPN (benches/vce.sp is generated), `make wire-loads` after a
schematic block gains or loses a device (benches/wire_loads.py writes each block's wire loads),
and `make budget` for the DC-level budget under mismatch (one device at a time, then one device
family over 10 seeds, on the schematic at tt: about 105 CPU-minutes; design notes 82 to 86).

## Verilog-A model

models/evlogq.va writes the macro as its equations (design note 70): the two log-domain states
on their capacitors with each integrator's gain per unit bias and phase error, integ_inv's
damping input, the four-phase detector as a hold with its refresh ripple, servo_ota's transfer
with its clamps and preset, the PTAT bias and its temperature law, and the pins as current
sinks. It is continuous in time (ddt on capacitors only). The command bench `model`
(benches/model.py) takes every parameter from block decks that it runs at the corner through
the corner's netlist (benches/model/: integ_inv, integ_inv_gd, integ_ni, ptat_bias, peak_det,
servo_ota; the integrators extracted), compiles the model with OpenVAF, runs it, runs the
transistors' frequency itself, and prints model.freq_err_pct, the model's settling and loop
overshoot, and each parameter. In CI's run of commit 4476466 the model agrees with the
transistors on frequency to 0.26% at tt (row model_freq, at most 3%), and to 0.51% and 0.11% at
slow and fast (project row model_freq_ends). Its balance is the blocks', which puts vk 71 mV
above the loop of transistors' at tt (0.941 against 0.870 V in the same run; design note 73,
pending as model_balance), so its start after en is its own. `make records` runs the long records on the model (amplitude settling over iamp steps,
a spectrum of over 2,000 cycles, frequency over temperature and supply with the model bench at
each point) and writes doc/records.md. `make plots` draws the datasheet's plots from the last
sign-off run and the records (doc/plots.py).

## Drawn core

integ_ni and integ_inv, each with its state capacitor, mirrors and pin stage, are drawn in Magic
by one Tcl script a cell (layout/integ_ni.tcl, layout/integ_inv.tcl; `make layout` writes
build/layout/). The MOS devices, rppd bars and MIM caps come from the kit's Magic generators and
the npn13G2 from the kit's own cell in sg13g2_pr.gds, read read-only. Each script places the
devices in rows with a routing channel beside each row and draws every wire itself; there is no
router. The npn rows are mirrored about their middle with a dummy at each end, and the matched
P mirrors are split into fingers in common-centroid order. Sizes and wiring are from `signoff
run signoff/integ_ni.toml` and `signoff run signoff/integ_inv.toml` (lvs and pex) in CI's run of
commit 1700a99, and the pictures from the same drawings (`make layout-png`).

| cell | size | extracted wiring | picture |
|---|---|---|---|
| integ_ni | 175.5 × 77.8 um (13,651 um²) | 523 fF | doc/integ_ni_layout.png |
| integ_inv | 116.9 × 116.4 um (13,608 um²) | 872 fF | doc/integ_inv_layout.png |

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
| models/ | evlogq.va, the Verilog-A model (OpenVAF) |
| benches/ | the sign-off benches (plain ngspice decks) and their post scripts; benches/blocks/ holds block benches, benches/model/ the model bench's block decks, benches/records/ the records' decks |
| signoff/ | evlogq.toml (the macro), integ_ni.toml and integ_inv.toml (each drawn cell alone), the locked evlogq.limits.toml, loop.toml and block_*.toml (design benches, not part of the sign-off), pending |
| tests/ | the project's own tests (pytest), tests/cases/ their inputs, tests/faults/ the planted faults |
| doc/ | datasheet (and plots.py, which draws its PNGs), records (generated by `make records`), interfaces, design notes, design review table |
