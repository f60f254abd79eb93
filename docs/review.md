# hailin: review table

Each finding of the plan's design review (DR-1..DR-13) and of the second review
(R2-1, R2-2), with the test or run that answers it. "CI" means
`signoff run signoff/hailin.toml` as `.ci/run` calls it (tt, ss_cold, ff_hot,
schematic netlists). Figures named here are those of the last CI run recorded in
the README.

| finding | fix in the design | test or run that answers it | status |
|---|---|---|---|
| DR-1 input pair has no headroom at ss_cold, vicm 0.4 | Rsh = 1 unit (5 k) from each summing node to VSS (`ip/hailin_fb.spice`): summing nodes 0.26 V at vicm 0.4; split search line `pair_tail` at tt/ss/ff (`sizing/split.py`) | row `headroom` (op bench, least Vds - Vdsat of every stage, vicm 0 and 0.4) at the three corners in CI; the slow/cold/low-R crossing | answered at the three corners; crossing pending (`crossings`) |
| DR-2 CMFB error pair cannot be PMOS | NMOS error pair in weak inversion on its own tail VBNT, gates at VOCM and the sensed CM (`ip/hailin_cmfb.spice`); split line `cm_pair` | rows `headroom` (sat_cmfb_mv) and `output_cm` in CI | headroom met at every corner; output_cm met at tt and ss_cold, missed at ff_hot (pending) |
| DR-3 offset budget left out referral and network | pair W*L 323 um^2, sinks 187 um^2 and fold sources 238 um^2 (area floors in the split search), units 1.41 um wide | row `offset` (30 fixed-seed samples) at tt, ss_cold, ff_hot in CI; the bench also prints the core's V(VIP,VIN) | met at the three corners; the 300-sample run at vicm 0.2 and 0.4 is pending (`crossings`) |
| DR-4 O1 has no room for sink and cascode at ff_hot | split line `o1_stack`; stage-2 NMOS at gm/Id 8 (O1 ~0.85 V at tt), sinks gm/Id 10 at L 3 | rows `headroom` and `dc_gain` at ff_hot in CI | met at ff_hot; fast/hot/1.62 V crossing pending |
| DR-5 THD budget used loop gain at 20 kHz | stage-2 loads at gm/Id 10 (split line `load2`), DM crossover ~8 MHz | row `thd` at vicm 0 and 0.4 at the three corners in CI | met at every corner on the schematic; extracted-stage run pending (`layout-hailin_fc`) |
| DR-6 noise budget counted white noise only | sinks lengthened to L 3 um by the area floor (the first cut's sinks dominated the flicker); noise bench prints flicker and white parts | row `dynamic_range` at the three corners in CI (noise bench: dr_db, flicker_uv, white_uv) | met (binding 68 dB); stretch 74 dB missed, printed |
| DR-7 tail shared the fold sources' bias | own tail lines VBPT and VBNT from self-cascode replicas (`ip/hailin_bias.spice`) | row `headroom` (tails) at ss_cold in CI | met |
| DR-8 CM loop crossover never budgeted | lag-lead CMFB: 0.8x I(E2) direct, 4.2x through an RC low-pass; VCMFB diode at 100 uA so its pole sits above the CM crossover | `stb_cm` (pm_deg, ugf_mhz beside stb_dm's) and `main` (vocm_err_mv, a 50 mV VOCM step: vocm_step_pct) at the three corners in CI | pm_cm met at every corner; output_cm missed at ff_hot (pending) |
| DR-9 stability held only at tt | beta multiplier core in weak inversion (I0 R ~ n Vt ln 8): weak-inversion gm tracks 1/R | row `pm_dm` at ff_hot in CI | met on the schematic; extracted stage pending |
| DR-10 headroom judged only at tt | gm/Id table at tt, ss -40 C, ff 125 C from Vds 0.05 V; every split-search line at the three corners with the bias spread | project row `headroom` at the three corners in CI | met; crossings pending |
| DR-11 power-up with railed outputs can latch | fixed sink 100 uA < fold source 120 uA; attenuating CMFB | project row `recover` (10 mA overload to either rail during a 1 us ramp, released at 11 us) at vicm 0 and 0.4, three corners, in CI | recovers at every corner; its CM figure misses at ff_hot by the same 12.8 mV as output_cm (pending); 10 ms ramps pending |
| DR-12 planned Rz fault would not be caught | split sums to 1 (bias 0.05, stage 1 0.40, stage 2 0.35, CMFB 0.15, reserve 0.05) | the circuit fault caught by pm_dm | pending (`fault-circuit-pm`) |
| DR-13 large pair makes a pole at the summing nodes | pair at L 0.75 um: Cgg 1.37 pF (ngspice `show`, tt) on Rg+Rs || Rf || Rsh = 2.4 k puts the pole at ~48 MHz, 5.7x the 8.4 MHz DM crossover (budget: 4x); no lead capacitor needed | row `pm_dm` at ff_hot | met on the schematic; extracted stage pending |
| R2-1 the model's distortion is not tied to the transistors | the cubic term must sit in the modelled second stage, inside the loop; model and transistor THD compared at 20 kHz and 100 kHz before sweeps are published | written into the `model` item of `signoff/pending` | not built yet (model) |
| R2-2 a divided-down CMFB would load VOCM | no divider: VOCM drives only the gate of XE2 (`ip/hailin_cmfb.spice`) | project row `vocm_load` (main bench: current into the VOCM pin <= 1 nA) at the three corners in CI | met (pA or less) |

R2-1 held for the plan as written: the plan did not say where the model's
third-order term acts, and a term on the closed-loop output would give a
THD-versus-frequency curve that ignores the loop gain falling at the
harmonics. R2-2 held for the plan too: it allowed a divided-down compare, which
would load a pin the pin table calls a gate.
