# evlogq review table

Each finding of the design review of the plan ("evlogq design review of the plan", findings R1 to
R9), the fix built into the circuit, the test or run that covers it, and its result. Results are from the
run named in the README (signoff run on commit b90ff32's circuit, schematic netlists); "pending" rows stand in signoff/pending with their reasons.

| finding | fix in the circuit | test or run | result |
|---|---|---|---|
| R1 quadrature sign: Q lags I | I is integ_inv's state, Q integ_ni's; x_Q = (B/s)·x_I. The osc bench's fft.py prints quad_err_deg = \|phase(I) − phase(Q) − 90\| and the signed phase_i_q_deg | row quad (osc, every corner), row quad_mismatch (30 seeds); [[fault]] swap_pins (tests/faults/swap_pins.patch) must fail spec:quad; tests/test_posts.py reads 180 degrees for swapped synthetic pins | quad met at tt (0.28 deg) and slow (0.28 deg); fast does not oscillate (pending); swap_pins: the planted fault reads 179.68 deg at tt and 179.69 deg at slow, but the row already fails at fast, so the fault check cannot count it (pending); the synthetic test passes |
| R2 base currents of the copies damp the integrators | the core runs at I_DC = iamp (10 uA, m = 0.5); integ_ni's state node carries two Q-unit copies (qc for the pin stage and the E− term, qo for integ_inv), 20 uA in all; each pin gets its own ×8 MOS stage fed from qt's collector | signoff/integ_ni.toml, kind analog, integ_ni alone: row damping ≤ 0.5° (benches/integ_ni_damp.sp at tt, slow, fast) | met on the schematic: 0.083 / 0.050 / 0.090 deg at tt / slow / fast (integ_ni.toml); pending until the core is drawn |
| R3 peak_det had no reference port | peak_det takes iref (the iamp diode) and makes its replica current, 1.5·I_DC, from it through a Q unit and a 2:3 PMOS mirror | rows peak_i, peak_q at every corner | peak_i, peak_q met at tt (43.0, 43.3 uA) and slow (41.2, 41.0 uA); fast does not oscillate (pending) |
| R4 start-up overshoot and servo wind-up | the state caps are held on iref until the bias is up and then released (pre); a 24 fF kick from pre onto c2; the servo's integrating node and output are clamped; a one-sided fast path in servo_ota; the servo is preset while disabled | row settle (slow); project row start_m ≤ 0.65 (settle, slow); [[fault]] no_kick (tests/faults/no_kick.patch) must fail spec:settle | start_m met (0.616 at slow); settle missed (13.2 us at slow, pending); the fast path is not built (pending fast_path); no_kick: listed miss: settle already fails unplanted, and without the kick the start settled faster (11.9 us against 13.2 us; pending) |
| R5 stacked NPNs without a usable cascode | vcas0 and vcas1 = vcas0 + Vbe from replicas in ptat_bias, both to vss while disabled; every collector cascoded or held at one Vbe by construction (named in each cell); the detector followers cascoded on vcas1 | vce bench (benches/vce.sp, generated from the cells by benches/gen_npn_probe.py): rows npn_vce_max ≤ 1.5 V (fast), npn_vce_min ≥ 0.3 V (slow), npn_veb_rev ≤ 1.2 V (fast) | npn_vce_min met (0.502 V at slow), npn_veb_rev met (0.403 V at fast); npn_vce_max missed (1.60 V at fast, peak_det's replica follower xqr; pending) |
| R6 the enable pin drove switches directly | enable receiver in ptat_bias: two sg13_hv inverters, the first long and weak, switching near vdd/2 (0.455 to 0.529 of vdd in benches/blocks/ptat_bias_en.sp at tt, slow and fast, on the first cut of commit 4d9ccb3) | enable bench: rows en_low (en = 0.3·vdd: vdd current ≤ 1 uA) and en_high (en = 0.7·vdd: pin I oscillates, 34 to 46 uA), slow and fast | en_low met (0.0088 / 0.163 uA at slow / fast); en_high met at slow (43.3 uA), missed at fast where the macro does not oscillate (pending) |
| R7 follower crest error in the amplitude chain | the replica follower in peak_det is biased near the crest current (about 4× the bleed, set by the bias device's length) | rows peak_i, peak_q at every corner; benches/blocks/peak_det_tb.sp on the first cut of commit 4d9ccb3, bench stand-ins for the bias: balance 4.997 / 4.992 / 4.983 uA at tt / slow / fast | as R3 |
| R8 a pole between the taps costs quadrature | no mirror between c1 and c2: q2 (a diode from V(c1)) drives qx; the E− term is a translinear cross-over, not a mirror; the two pin stages are identical | row quad at every corner; integ_ni's damping row | quad as R1; integ_ni's damping row as R2 |
| R9 iamp while disabled | iamp always sees its Q-unit diode in ptat_bias (it is also iref); nothing switches it off | enable bench: rows idd_disabled ≤ 1 uA and iamp_disabled ≤ 1.2 V, every corner | met at every corner: idd_disabled 0.00016 to 0.0056 uA, iamp_disabled 0.62 to 0.81 V |
