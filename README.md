# evlogq

evlogq is a quadrature current-mode oscillator hard macro for an optical-link transceiver on
IHP SG13G2. It delivers two class-A sink currents, I and Q, 90 degrees apart (Q lags I) at
10 MHz, 80 uA DC and 40 uA peak each, from a 2.5 to 3.0 V rail over -40 to 105 C. It is a
log-domain loop of two lossless npn13G2 integrators, biased by a delta-Vbe/rppd PTAT current so
that w0 = ln(8)/(R·sqrt(C1·C2)) follows R times C rather than temperature, with an amplitude
servo. There is no logic: the enable is a pin with a transistor-level receiver.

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
   └─ deti ──────────────> [peak_det] <──────────────────────── detq ───────┘
                            vpk (held crest), vref (replica of 1.5·I_DC)
                              v
                         [servo_ota] ── vk ──> integ_inv's damping transconductor
```

Each leaf block is one hand-written SPICE subcircuit in cells/, with the reasons for its sizes
beside its devices; top/evlogq.spice joins them. The ports between blocks are described in
docs/interfaces.md, the design failures met so far in docs/design-notes.md, and the design
review's findings with the runs that cover them in docs/review.md.

## Results

Run: `signoff run signoff/evlogq.toml` and `signoff run signoff/integ_ni.toml`, corners tt
(2.75 V, 27 C), slow (ss, 2.5 V, -40 C, res/cap/hbt wcs) and fast (ff, 3.0 V, 105 C, bcs), on
the schematic netlists of commit b90ff32 (the core is not drawn yet), 30 mismatch seeds at tt.
Verdict of that run: SIGNOFF FAIL, because the pending list was written from it; CI's run on
the same circuit with signoff/pending in place is the one that gates (see .ci/run installs the Python packages (and make, if missing), runs `make test` with an empty
HOME, prints signoff/pending and fails on SIGNOFF FAIL or ERROR. On this 8-core machine, .ci/run on a
clean clone of commit 72d93b2 (empty HOME, shared/ beside it) took 49 minutes and ended with
SIGNOFF OPEN for both configurations; the whole sign-off (30 mismatch seeds and two planted
faults included) took 310 CPU-minutes in the work-tree run of b90ff32's circuit, so on a 2-core machine it would not fit CI's 120 minutes
as it stands. below). At
fast the macro does not oscillate; the post scripts of that run still printed a frequency,
THD and phase of the decayed remainder there, which they no longer do (docs/design-notes.md,
note 19), so those fast figures are shown as none.

| row | limit | tt | slow | fast | status |
|---|---|---|---|---|---|
| freq | 7.5 to 12.5 MHz | 9.147 | 7.623 | none (no oscillation) | pending at fast |
| freq_tempco | ≤ 4 % | 1.27 | 1.67 | none (no oscillation at 105 C) | pending at fast |
| thd_i | ≤ 1 % | 0.153 | 0.345 | none | pending at fast |
| thd_q | ≤ 1 % | 0.676 | 0.282 | none | pending at fast |
| quad | ≤ 2 deg | 0.277 | 0.279 | none | pending at fast |
| quad_mismatch | ≤ 2 deg, 30 seeds at tt | 5 seeds without a figure; 14 at 1.3 to 22 uA peak read up to 15.4; 11 at 35 to 59 uA read 0.18 to 1.25 | | | pending |
| peak_i | 34 to 46 uA | 43.04 | 41.25 | 0.0027 | pending at fast |
| peak_q | 34 to 46 uA | 43.29 | 40.95 | 0.0027 | pending at fast |
| settle | ≤ 10 us, slow | | 13.22 | | pending |
| idd | ≤ 1.6 mA, tt | 0.285 | (0.253) | (0.322) | met |
| model_freq | ≤ 3 % | no model yet | | | pending |
| thd_i_stretch, thd_q_stretch | ≤ 0.5 % (stretch) | 0.153, 0.676 | | | I met, Q missed |
| quad_stretch | ≤ 1 deg (stretch) | 0.277 | | | met |
| npn_vce_max (R5) | ≤ 1.5 V, fast | | (1.73) | 1.60 | pending |
| npn_vce_min (R5) | ≥ 0.3 V, slow | | 0.502 | | met |
| npn_veb_rev | ≤ 1.2 V, fast | | | 0.403 | met |
| start_m (R4) | ≤ 0.65, slow | | 0.616 | | met |
| idd_disabled (R9) | ≤ 1 uA | 0.00023 | 0.00016 | 0.0056 | met |
| iamp_disabled (R9) | ≤ 1.2 V | 0.726 | 0.810 | 0.621 | met |
| en_low (R6) | ≤ 1 uA at 0.3·vdd | (0.058) | 0.0088 | 0.163 | met |
| en_high (R6) | 34 to 46 uA at 0.7·vdd | (46.08) | 43.33 | 0.0049 | pending at fast |
| integ_ni damping (R2) | ≤ 0.5 deg, integ_ni alone | 0.083 | 0.050 | 0.090 | met on the schematic; pending: no layout |

Figures in brackets are from corners that the row does not name. Every unmet row stands in
signoff/pending with its reason.

## Tools

The project needs `signoff` (the project's sign-off, on PATH), ngspice 45 and the IHP SG13G2 kit
under $PDK_ROOT, with python3. The last line of `signoff run` is the verdict: only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is listed, with its reason, in
signoff/pending, which CI prints.

## Set-up and use, on a fresh machine

The main job, the osc bench at the typical corner (installs the Python packages it needs first):

    make sim BENCH=osc CORNER=tt

The tests: the project's own tests, the pending list, then the whole sign-off of integ_ni alone
and of the macro (what CI runs, through .ci/run):

    make test

.ci/run installs the Python packages (and make, if missing), runs `make test` with an empty
HOME, prints signoff/pending and fails on SIGNOFF FAIL or ERROR. On this 8-core machine, .ci/run on a
clean clone of commit 72d93b2 (empty HOME, shared/ beside it) took 49 minutes and ended with
SIGNOFF OPEN for both configurations; the whole sign-off (30 mismatch seeds and two planted
faults included) took 310 CPU-minutes in the work-tree run of b90ff32's circuit, so on a 2-core machine it would not fit CI's 120 minutes
as it stands.

Other targets: `make sim BENCH=NAME CORNER=tt|slow|fast` for any bench of signoff/evlogq.toml
(osc, settle, tempco, enable, vce), `make signoff`, and `make vce-deck` after a cell gains or loses
an NPN (benches/vce.sp is generated).

## Layout of the repository

| folder | what |
|---|---|
| cells/ | the five leaf blocks: ptat_bias, integ_inv, integ_ni, peak_det, servo_ota |
| top/ | evlogq.spice, the macro |
| benches/ | the sign-off benches (plain ngspice decks) and their post scripts; benches/blocks/ holds the block benches used while designing |
| signoff/ | evlogq.toml (the macro), integ_ni.toml (integ_ni alone), the locked evlogq.limits.toml, pending |
| tests/ | the project's own tests (pytest), tests/cases/ their inputs, tests/faults/ the planted faults |
| docs/ | interfaces, design notes, review table |
