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
   └─ deti ──────────────> [peak_det] <──────────────────────── detq (load only)
                            vpk: AC crest of I; vref: replica of I_DC/2
                              v
                         [servo_ota] ── vk ──> integ_inv's damping input (zero near nc)
```

Each leaf block is one hand-written SPICE subcircuit in cells/, with the reasons for its sizes
beside its devices; top/evlogq.spice joins them. The ports between blocks are described in
doc/interfaces.md, the design failures met so far in doc/design-notes.md, and the design
reviews' findings with the runs that cover them in doc/design_review.rst.

## Results

Figures are from `signoff sim` of each bench at its corners (`--samples 0`), on the schematic
netlists of the cells as committed in ee17744 with the kick cap and pending edits of the commit
that adds this table (the circuit did not change after these runs): osc and settle on those
cells; tempco, enable, vce, startup, servo_ac and loopstep at slow in a second round on the same
cells; loopstep at tt and fast one step earlier, with a 0.40 pF kick cap instead of 0.43 pF.
integ_ni's own row comes from `signoff run signoff/integ_ni.toml`. The 30 mismatch seeds were
last run on the cells of commit c38dc44 (before the pin-stage follower and the xmn2 cascode), in a
sign-off run that was stopped after the osc bench. Corners: tt (2.75 V, 27 C), slow (ss, 2.5 V,
-40 C, res/cap/hbt wcs), fast (ff, 3.0 V, 105 C, bcs).

| row | limit | tt | slow | fast | status |
|---|---|---|---|---|---|
| freq, freq_tt | 7.5 to 12.5 MHz | 9.573 | no figure (osc not settled) | 11.644 | pending at slow |
| freq_tempco | ≤ 4 % | 1.87 | 2.21 | 1.71 | met |
| freq_low_temp, freq_high_temp (R16) | 7.5 to 12.5 MHz | 9.40 to 9.69 | 7.71 to 7.99 | 11.64 to 11.97 | met |
| thd_i, thd_q | ≤ 1 % | 0.549, 0.547 | no figure | 0.843, 0.926 | pending at slow |
| quad | ≤ 2 deg | 0.251 | no figure | 0.209 | pending at slow |
| quad_mismatch | ≤ 2 deg, 30 seeds | most seeds not settled in the osc window or not oscillating; those measured read 0.18 to 2.9 | | | pending |
| peak_i, peak_q | 34 to 46 uA | 40.34, 40.41 | no figure | 41.15, 41.29 | pending at slow |
| settle | ≤ 10 us, slow | | 1.46 | | met |
| idd | ≤ 1.6 mA, tt | 0.342 | | (0.411) | met |
| loop_overshoot | ≤ 25 % | 3.9 | 6.3 | 2.8 | met |
| bias_start | ≤ 2 us | 0.290 | 0.320 | 0.278 | met |
| model_freq | ≤ 3 % | no model yet | | | pending |
| thd_i_stretch, thd_q_stretch | ≤ 0.5 % (stretch) | 0.549, 0.547 | | | missed |
| quad_stretch | ≤ 1 deg (stretch) | 0.251 | | | met |
| servo_pm (R10, R11, R18) | ≥ 65 deg | 68.7 | 73.6 | 67.4 | met |
| npn_vce_max (R5) | ≤ 1.5 V, fast | | (1.659) | 1.470 | met |
| npn_vce_min (R5) | ≥ 0.3 V, slow | | 0.439 | (0.269) | met |
| npn_veb_rev | ≤ 1.2 V, fast | | | 0.400 | met |
| start_m (R4) | ≤ 0.65, slow | | 0.501 | | met |
| idd_disabled (R9) | ≤ 1 uA | 0.00074 | 0.00030 | 0.0067 | met |
| iamp_disabled (R9) | ≤ 1.2 V | 0.726 | 0.810 | 0.621 | met |
| en_low (R6) | ≤ 1 uA at 0.3·vdd | (0.059) | 0.0089 | 0.165 | met |
| en_high (R6) | 34 to 46 uA at 0.7·vdd | (37.7) | 34.96 | 42.30 | met |
| pin spike at enable (R15, figure) | 1.25·DC + AC peak | 116.7 (bound 135.3) | 115.3 | 120.1 (bound 140.0) | within |
| integ_ni damping (R2) | ≤ 0.5 deg, integ_ni alone | 0.571 | | | pending (0.024 to 0.571 over the corners) |

Figures in brackets are from corners that the row does not name. Planted faults, on the same
cells: swap_pins reads 179.75 deg on osc at tt (quad fails, as it must); no_kick reads a settle
of 15.94 us at slow (settle fails, as it must). Every unmet row stands in signoff/pending with
its reason.

CI: on this 8-core machine a clean clone of commit ee17744 ran `.ci/run` with an empty HOME; its
tests passed (33) and the sign-off of integ_ni ended in SIGNOFF FAIL, because the schematic item
of integ_ni's damping row, now missed, was not yet on the pending list; make then stopped before
the macro's sign-off. The pending list was corrected and integ_ni's sign-off rerun in the work
tree (SIGNOFF OPEN). No whole `.ci/run` of the final commit was completed here: the macro's
sign-off (33 osc runs of 25 us, about 7 CPU-minutes each, and the other benches) takes about 45
minutes on 8 cores, past CI's 30-minute aim, and would not fit 120 minutes on 2 cores.

## Tools

The project needs `signoff` (the project's sign-off, on PATH), ngspice 45 and the IHP SG13G2 kit
under $PDK_ROOT, with python3 (numpy, matplotlib, pytest). The last line of `signoff run` is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every check that failed is
listed, with its reason, in signoff/pending, which CI prints.

## Set-up and use, on a fresh machine

The main job, one simulation of the osc bench at the typical corner (it installs the Python
packages it needs first):

    make sim BENCH=osc CORNER=tt

The tests: the project's own tests, the pending list, then the whole sign-off of integ_ni alone
and of the macro (what CI runs, through .ci/run):

    make test

.ci/run installs the Python packages (and make, if missing), runs `make test` with an empty HOME,
and fails on SIGNOFF FAIL or ERROR.

Other targets: `make sim BENCH=NAME CORNER=tt|slow|fast` for any bench of signoff/evlogq.toml
(osc, settle, tempco, loopstep, startup, enable, vce, servo_ac), `make seeds BENCH=osc` for the 30
mismatch seeds, `make loop` for the amplitude loop's design benches (plant, servo_ac) at every
corner, `make blocks` for the block benches of peak_det and ptat_bias, `make signoff`, and
`make vce-deck` after a cell gains or loses an NPN (benches/vce.sp is generated).

## Layout of the repository

| folder | what |
|---|---|
| cells/ | the five leaf blocks: ptat_bias, integ_inv, integ_ni, peak_det, servo_ota |
| top/ | evlogq.spice, the macro |
| benches/ | the sign-off benches (plain ngspice decks) and their post scripts; benches/blocks/ holds block benches |
| signoff/ | evlogq.toml (the macro), integ_ni.toml (integ_ni alone), the locked evlogq.limits.toml, loop.toml and block_*.toml (design benches, not part of the sign-off), pending |
| tests/ | the project's own tests (pytest), tests/cases/ their inputs, tests/faults/ the planted faults |
| doc/ | interfaces, design notes, design review table |
