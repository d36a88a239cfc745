# ilot-clock

ilot-clock is a 1.25 Gb/s clock and data recovery macro for an optical-link receiver on IHP SG13G2. It recovers a 1.25 GHz clock from NRZ data, retimes the data, and runs from one 1.08 to 1.32 V supply over -40 to 85 C, on sg13_lv devices only. Its main figure is the static phase offset of the sampling edge from the eye centre after the production balance trim.

## 1 Design

The loop is a full-rate charge-pump PLL. A Hogge linear detector of CML latches and CML XOR gates compares each data edge with the clock, and its first flip-flop retimes the data. Its UP and DN pulses steer a single-ended current-steering charge pump into a passive second-order filter. The filter voltage VCTRL sets the tail currents of a four-stage differential CML ring through a V-to-I converter.

```
DIN_P/N ─► input buffer ─┬─► FF1 (retime) ─ Q1 ─┬─► RDATA buffer ─► RDATA_P/N
                         │        ▲             ├─► FF2 ─ Q2 ─┐
                         └─► replica latch ─ Dd │             │
                                  Dd ⊕ Q1 ─ UP ─┤   Q1 ⊕ Q2 ─ DN
                                  │             │             │
IREF ─► bias ─────────────► charge pump + balance DAC ◄─ BAL[4:0]
                                  │ VCTRL (pin)
                              loop filter R, C1 ∥ C2
                                  │
RCLK_P/N ◄─ RCLK buffer ◄─ clock buffer ◄─ ring VCO ◄─ V-to-I ◄─ BAND[2:0]
```

### 1.1 Balance trim

A loop design tool takes the pump as balanced and the detector as offset-free, and so predicts a centred clock. In silicon the lock point moves with the pump's up/down mismatch, the clock-to-Q and XOR asymmetries of the detector, charge injection and the buffer's offset. One 5-bit balance code cancels all of them together. It is a binary-weighted current DAC on the UP current in 0.5% steps (code 16 is nominal, codes 0 and 31 give -8% and +7.5%).

The code is found by the tester at 27 C and 1.2 V with measurements a production tester can make. VCTRL is forced through a low-resistance line so that the free-running clock is 1% fast, PRBS7 is applied, and the mean current into VCTRL is read for each code. The clock then slips through every phase of the data, and the UP width over a slip is a sawtooth that wraps at the retiming latch's decision point. The mean pump current is therefore proportional to the distance of the lock point from the centre between two decision points, and the code whose current is nearest the target centres the sampling edge. The 3-bit band code is set first, by counting RCLK with VCTRL forced to 0.55 V. Both codes are held in `ilot_cfg` after every reset.

### 1.2 Blocks

Each leaf block is one hand-written SPICE subcircuit in `cells/`, with the reason for each size beside the device. `ilot_pd`, `ilot_vco`, `ilot_front` and `ilot_core` are the levels above and are included by the benches. `ilot_front` holds the bias, detector, pump, output buffers and their wire loads, and `ilot_core` adds the filter and the ring to it, so the decks of the detector driving the pump instantiate the core's own netlist with a clock source in place of the ring.

| Block | Cells | Contents | Supply current at tt |
|---|---|---|---|
| Detector `ilot_pd` | `cml_buf`, `cml_shift`, `cml_latch`, `cml_xor` | input and clock buffers, level shifters to VDD - 0.25 V with 0.5 V of swing, FF1, FF2, replica latch, UP and DN XORs | 2.94 mA |
| Charge pump `ilot_cp` | `ilot_cp`, `ilot_cp_amp`, `ilot_cp_drv` | cascoded UP source with the balance DAC, DN sink, steering pairs each driven by one `ilot_cp_drv` with complementary full-swing outputs, a bias leg of the drives' own, decoupled source and cascode gates, dummy branch held by a rail-to-rail buffer on a 4.5 pF reservoir | 0.39 mA idle, 0.50 mA switching |
| Filter `ilot_lf` | `ilot_lf` | 2.2 kOhm rppd, 150 pF and 1 pF cmim, for 0.5 to 4 pF on the VCTRL pin | none |
| VCO `ilot_vco` | `vco_stage`, `ilot_vi` | four NMOS-pair stages with rppd and cross-coupled PMOS loads and a steered hysteresis pair, V-to-I with a 3-bit band current | 2.38 mA |
| Bias `ilot_bias` | `ilot_bias` | cascoded 20 uA copies of IREF for the detector, pump and ring | 0.12 mA |
| Output buffers | `cml_buf` | RDATA and RCLK, each loaded by a CML input and 50 fF | 0.62 mA |

These currents come from the block testbenches at tt on the schematic (the pump's from `make pump-charge`).

### 1.3 Drawn charge pump

The pump `ilot_cp`, with its DAC, buffer and drives, is drawn by `layout/ilot_cp.tcl` from the kit's Magic device generators, and `make layout` writes its GDS, its LVS schematics and its extracted netlist under `build/`. Devices sit in rows closed by tap stripes, with Metal2 tracks above and below each row. Static nets run on Metal3 trunks on the right, while the switch gates, the inner nets of the drives and the UP switch source close on short Metal3 straps among their own devices, and the XOR inputs enter on Metal2 at the left edge. The block measures 199 by 448 um (89,048 um2). The UP source, the DAC bits, the UP reference and the buffer tail are pairs of 0.5u/4u fingers in a 13 by 17 common-centroid array with the bits in the middle and dummies at every row end. The reference diode, the DN sink and the UP reference share one symmetric NMOS row between dummies. The steering pairs are interdigitated, and both drives are drawn by one procedure from the netlist of `ilot_cp_drv`, each next to its steering pair. The UP pair sits at the end of its drive's PMOS row, and the DN drive lies directly over the DN pair. The capacitors (the reservoir and the decoupling of `vcp`, `vcn`, `ibias`, `pbias` and the drives' bias line `nbdrv`) lie in a column beside the lower rows and reach the trunks on Metal4. The script can also draw a capacitor on each pair's source node (`source_cap`), which the present drive does not use.

The extracted netlist merges the fingers of each device into one instance (`layout/merge_fingers.py`), which leaves 94 transistors, and gives each finger the schematic's junction estimate. `signoff/ilot_cp.toml` judges the drawn pump alone, and `signoff/ilot_clock.toml` simulates the extracted pump in every bench that holds it.

![Layout of ilot_cp](doc/ilot_cp_layout.png)

### 1.4 Configuration register

`ilot_cfg` (`rtl/ilot_cfg.sv`) holds the two codes. It shifts an 8-bit frame in on CFG_SDI at the rising edges of CFG_SCK, BAL[4] first and BAND[0] last, and loads it into its outputs at a rising edge of CFG_SCK while CFG_LE is high. RST_N sets BAL to 16 and BAND to 4. Its outputs connect to the static pins of `ilot_core` bit for bit, as below, and move only at a load. `doc/ilot_cfg.rst` gives the protocol and the reset release.

```
ilot_cfg  u_cfg  (.RST_N(rst_n), .CFG_SCK(cfg_sck), .CFG_SDI(cfg_sdi), .CFG_LE(cfg_le),
                  .BAL(bal), .BAND(band));

* ilot_core pins in the SPICE view, in the order of the subcircuit
xcore vdd vss din_p din_n rdata_p rdata_n rclk_p rclk_n iref vctrl
+     bal[4] bal[3] bal[2] bal[1] bal[0] band[2] band[1] band[0] ilot_core
```

## 2 Results

The datasheet, `doc/datasheet.rst`, gives every row of the specification with its figure, the trim and loop figures per corner and sample, and the main curves. This section keeps the figures of the CI run and the design records.

The figures were made by `signoff run` on `signoff/ilot_clock.toml` and `signoff/ilot_cp.toml` in one `.ci/run` on a clean clone of revision 95884d2 on 8 cores, with an empty HOME and nothing else on the machine (38.7 minutes of wall time and 208.8 CPU minutes, user and system). Later revisions add the `preset_hold` record (`make preset-hold`) and change the documents and `signoff/pending`, and none of them changes a bench that sign-off runs. Every bench that holds `ilot_cp` simulates the drawn pump as extracted, and every other block is a schematic. `ilot_clock` ended in SIGNOFF OPEN with 13 of 17 spec items passed and every open item on the pending list, and `ilot_cp` in SIGNOFF PASS. Mismatch rows ran 10 fixed-seed samples.

| Row | Limit | Figure | Bench | Source |
|---|---|---|---|---|
| lock_typical, lock | 0 bit errors | 0 at every corner | `loop` | schematic with the pump extracted |
| power | at most 12 mW at tt | 7.91 mW | `loop` | schematic with the pump extracted |
| spo_agreement | at most 0.01 UI | 0.0032 (tt), 0.0054 (ss_cold), 0.0005 (ss_hot), 0.0001 UI (ff_cold) | `loop` | model and transistors |
| spo_trimmed | within 0.03 UI | -0.012 (tt), +0.017 (ss_cold), +0.028 (ss_hot), -0.051 UI (ff_cold), missed. At tt the figure holds for the model's code. A tester following the datasheet's section 4 keeps a code about ten higher, where the locked offset fails +-0.03 UI | `trim` | model |
| spo_trimmed_mismatch | within 0.03 UI | -0.077 to +0.069 UI, 6 of 10 samples outside, missed | `trim` | model |
| spo_untrimmed | printed | -0.027 (tt), +0.005 (ss_cold), +0.010 (ss_hot), -0.061 UI (ff_cold), derived from the kept code | `trim` | model |
| cp_mismatch_span, cp_mismatch_span_drawn | at most 3% | 0.73% (tt), 0.47% (ss_cold), 1.48% (ss_hot), 0.78% (ff_cold), worst sample | `cp_match` | extracted |
| band_margin | at least 8% | 14.8% (tt), 9.7% (ss_cold), 17.3% (ff_cold) | `band` | schematic |
| buffer_stability | at least 45 deg | 73.1 deg or more | `buffer_ac` | schematic |
| vco_startup | at most 50 ns | 27.8 ns or less | `vco_start` | schematic |
| jtran_peaking | at most 1 dB | 1.14 (tt), 0.61 (ss_cold), 0.53 (ss_hot), 0.77 dB (ff_cold), missed at tt | `jitter` | model |
| jtran_bandwidth | 4 to 12 MHz | 3.23 (tt), 6.19 (ss_cold), 9.22 (ss_hot), 15.96 MHz (ff_cold), missed at tt and ff_cold | `jitter` | model |
| jitter_generation (stretch) | at most 10 mUI | 2.2 to 4.7 mUI, an estimate from `.noise` | `jitter` | model |
| cfg_bench, cfg_reset | 0 failures, 0 unknowns | 0, 0 | `cfg_sim` | RTL and gates |
| cfg_route, cfg_setup_slack, cfg_hold_slack | 0, at least 0 ns | 0 violations, 6.84 ns, 0.123 ns | `cfg_flow` | routed |
| DRC, LVS, extraction of `ilot_cp` | zero errors, match | clean, matched, 94 transistors, 4.63 pF of wiring | `signoff/ilot_cp.toml` | layout |

Three planted faults are caught in the same run: `fault_vco_latch` by vco_startup, `fault_bal_reset` by cfg_bench and `fault_dac_bit_open` by LVS. `fault_c2_22pf` raises jtran_peaking to 2.64 to 6.00 dB and fails it at every corner, but signoff does not count it as caught, because the row already fails at tt without it. It stands in `signoff/pending`.

### 2.1 CPU time

Each command bench prints its CPU time. The table gives it from the same CI run. The 208.8 CPU minutes and 38.7 minutes of wall time are over the architecture's 150 CPU minutes and the 30-minute aim, and stand in `signoff/pending` (`bench_budgets`). The cuts that a pump without memory would allow, fewer runs at one UI in `trim` and `jitter`, are not taken, because the present pump's charge per transition depends on the pattern.

| Bench | Runs | CPU a run | Budget a run |
|---|---|---|---|
| `loop` | 4 | 893 to 984 s | 900 s |
| `trim` | 14 | 286 to 396 s | 180 s |
| `jitter` | 4, and 4 for its fault | 195 to 264 s | 120 s |
| `band` | 18 | 38 to 53 s | 50 s (15 minutes in all) |
| `cfg_sim`, `cfg_flow` | 1 each | 6.5 s, 99 s | within 15 minutes with the rest |

### 2.2 Static phase offset of the locked loop

The `loop` bench prints the static phase offset of the locked transistors at balance code 16, before any trim, and the model's lock point at the same corner, code and VCTRL. The table gives both from the CI run, with 4 pF on VCTRL.

| Corner | Band code | Lock VCTRL | Locked offset | Model lock point | Gap | Last two windows differ by | Power |
|---|---|---|---|---|---|---|---|
| tt | 5 | 0.541 V | -0.0402 UI | -0.0370 UI | 0.0032 UI | 0.0002 UI | 7.91 mW |
| ss_cold | 7 | 0.597 V | -0.0097 UI | -0.0043 UI | 0.0054 UI | 0.0002 UI | 6.36 mW |
| ss_hot | 7 | 0.617 V | -0.0032 UI | -0.0028 UI | 0.0005 UI | 0.0004 UI | 6.35 mW |
| ff_cold | 2 | 0.544 V | -0.0634 UI | -0.0635 UI | 0.0001 UI | 0.0002 UI | 9.89 mW |

The model agrees with the transistors within 0.01 UI at every corner. Its lock point comes from runs of the detector driving the pump at exactly 1.25 GHz, clocked by the ring's own output, with every transition at one phase as in the locked loop. A line through one slip's q(theta) had missed by 0.080 UI at tt, because the drawn pump's charge per transition depends on the bits before it and a slip gives each phase with one pattern only (`doc/failures/trim.rst`, notes 6 and 7).

### 2.3 Design records

The records below come from make targets outside sign-off, named with each table.

The pump drive is measured by `make pump-charge` on the extracted pump with the drives' own bias leg, worst over VCTRL 0.35, 0.55 and 0.75 V. None of its targets from the architecture, section 5, is met. Two drives without memory, built to the architecture's section 5.1, converted in 250 to 700 ps against 150 ps and were not kept, and six resizings of the present drive for its drawn wiring did not mend the slow corners (`doc/failures/ilot_cp.rst`, notes 17 to 21).

| Figure | Target | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| Idle-switch current at the edges | under 1% | 27% | not read | not read | 46% |
| Source-node step, UP / DN pair | under 10 mV | 66 / 161 mV | 82 / 140 mV | 60 / 133 mV | 80 / 69 mV |
| UP/DN charge offset gap | at most 5 ps | 6.2 ps | 66 ps | 67 ps | 0.3 ps |
| Charge slope against pulse width | 0.9 to 1.1 | 1.07 to 1.17 | 0.01 to 0.48 | 0.02 to 0.49 | 1.34 to 1.39 |
| 1010 run against an isolated transition | at most 2% | 21% | 499% | 756% | 9.3% |
| Gate crossing, PMOS / NMOS pair | low / high | 0.36 / 0.54 V | not found | not found | 0.87 / 0.99 V |
| Source and cascode gates, shift through a 1010 run | under 0.05 mV | 0.058 mV | 0.24 mV | 0.92 mV | 0.075 mV |

At ss_cold and ss_hot the switches do not follow an isolated pulse, because the drawn drive's inner nets carry 5 to 26 fF of wiring. The whole loop still locks there.

The bias copies are measured by `make bias` into the real detector, pump and ring. The worst copy over 1.08 to 1.32 V lies 0.64% (tt), 0.40% (ss_cold), 0.52% (ss_hot) and 0.84% (ff_cold) from IREF, against 2%.

The detector's own lock point is measured by `make detector-drift` against its trim condition (the corner's process at 27 C and 1.2 V) on the schematic. It moves by -0.0020 UI at ss_cold, +0.0093 UI at ss_hot and -0.0097 UI at ff_cold, against 0.005 UI (`doc/failures/ilot_pd.rst`, notes 4 to 6).

`make lock-point` runs the detector into the pump at code 16 at exactly 1.25 GHz, clocked by the ring's own output, at the corner's trim condition and at the corner, and finds each lock point as the `loop` bench's model does. It also takes the slope over +-0.01 and +-0.05 UI round the lock point and one slip's distance from a straight sawtooth at the trim condition. The table gives its figures on the extracted pump with the bias leg, from runs outside CI. The architecture budgets 0.012 UI for the drift, 0.9 to 1.1 for the slope, 10% between the two slopes and 0.5 fC rms for the sawtooth.

| Corner | lock_ui | gain_ratio | lock_trim_ui | drift_ui | Slope, +-0.01 / +-0.05 UI | Sawtooth distance | CPU time |
|---|---|---|---|---|---|---|---|
| tt | -0.037 | 0.48 | (the corner is its trim condition) | 0 | 0.62 / 2.08 | 2.45 fC | 477 s |
| ss_cold | -0.001 | 1.44 | -0.032 | +0.031 | 1.24 / 1.84 | 2.76 fC | 730 s |
| ss_hot | -0.005 | 1.96 | -0.032 | +0.027 | 0.89 / 2.59 | 2.76 fC | 715 s |
| ff_cold | -0.065 | 1.88 | -0.023 | -0.041 | 1.87 / 2.40 | 1.61 fC | 691 s |

`make lock-point-mismatch` at tt on the extracted pump with the bias leg puts 6 of its 10 samples outside the DAC's reach of +-0.035 UI: -0.022, +0.018, -0.098, -0.019, -0.064, -0.014, +0.081, -0.069, -0.044 and -0.079 UI (mean -0.031 UI, sigma 0.053 UI, against a mean within 0.005 UI of the DAC's centre and a sigma of 0.010 UI in the architecture, section 6), with gain_ratio from 0.42 to 4.95. The mismatch of the drive moves its UP and DN delays apart.

`make tester-check` runs the `trim` bench at tt and then the whole core as a tester reads it, with VCTRL forced 1% fast through 20 Ohm and PRBS7, averaging the current into VCTRL over whole slips. It then replays each core run on the model's deck, clocked by the ring's output pair from that run, with the same data and window, and takes the model's figure from each slip of the replay on its own. On the extracted pump the core read -1925 nA at code 16 and -1988 nA at the kept code 13 over 15 slips, and the replays -1903 and -1971 nA, within 22 nA of the core on the same transitions. The model's figure from single slips scatters by 169 to 178 nA (one sigma, about seven codes), and the trim's one slip gave -1673 and -1745 nA, so the gap of about ten codes is the spread of a one-slip estimate of a charge that depends on the pattern, not a difference between the model's deck and the core (`doc/failures/trim.rst`, note 14).

`make loop-trimmed` runs the `loop` bench at tt at code 13, the code that the trim keeps there in the CI run. The locked transistors sit at -0.0202 UI with no bit error, against -0.0121 UI from the trim's model and -0.0121 UI from the loop's own model at that code, 0.0081 UI apart, within the specification's 0.01 UI.

## 3 Verification

Each row of the locked limits is measured by one bench. Benches hold the blocks as transistors with junction areas and estimated wire loads, feed signals through a real source impedance with real edges, and load each block with its next stage. The outputs RDATA and RCLK are each loaded by a CML input and 50 fF.

| Bench | Kind | Holds | Rows |
|---|---|---|---|
| `loop` | command, `benches/loop.py` | whole core | lock_typical, lock, power, spo_agreement |
| `cp_match` | DC deck | `ilot_cp`, extracted | cp_mismatch_span, and cp_mismatch_span_drawn in `signoff/ilot_cp.toml` |
| `band` | command, `benches/band.py` | bias, ring, clock buffer | band_margin |
| `buffer_ac` | AC deck, loop broken at the buffer's output | `ilot_cp_amp` with its reservoir and switch nodes | buffer_stability |
| `vco_start` | transient deck from a supply ramp | `ilot_vco` | vco_startup |
| `trim` | command, `benches/trim.py`, the tester procedure on the model | detector, extracted pump, ring | spo_trimmed, spo_trimmed_mismatch, spo_untrimmed |
| `jitter` | command, `benches/jitter.py`, the loop model | detector, extracted pump, ring, filter | jtran_peaking, jtran_bandwidth, jitter_generation |
| `cfg_sim` | command, `benches/cfg_sim.py`, Icarus testbench against a reference model | `ilot_cfg`, RTL and gates | cfg_bench, cfg_reset |
| `cfg_flow` | command, `benches/cfg_flow.py`, the kit's stock OpenROAD flow | `ilot_cfg` | cfg_route, cfg_setup_slack, cfg_hold_slack |

The `loop` bench follows the tester. It searches the band at 27 C and 1.2 V with VCTRL forced to 0.55 V through 20 Ohm and keeps the code nearest 1.25 GHz. The frequency rises with the code, so a bisection finds that code in three or four ring runs. It then runs the whole core with idle data from an operating point in which VCTRL is preset on the filter, and brackets the preset until RCLK is within 0.25 MHz of 1.25 GHz. While the data is idle the pump is idle and VCTRL holds. A single data edge at the end of each idle run gives the input delay, so the PRBS7 data can start with its crossings at the retiming latch half a UI from the sampling edge. The locked run lasts 600 ns at a 10 ps maximum step, as do the idle runs. At tt a run at 5 ps gave an offset 0.0018 UI later (-0.0325 against -0.0343 UI), the same zero errors and power within 0.001 mW, at 1.6 times the CPU time. The retimed data is sampled between sampling edges and its last 127 bits are aligned to PRBS7 and counted. The static phase offset is the rising clock crossing at FF1 minus the midpoint of the data crossings around it. It is taken over eight 127-bit windows a quarter period apart, and the lock point is fitted from their offsets and net filter charges. Power is read from the core's own supply over the last window.

The `loop` bench also runs the model at its corner, code 16 and preset VCTRL before the lock run. The schematic detector drives the extracted pump with VCTRL forced through 20 Ohm, clocked at exactly 1.25 GHz by a source that replays the ring's own output pair, taken from the last idle run as the Fourier series of its mean period up to the fifth harmonic. Each run places the PRBS7 data at one phase and gives the mean net charge per data transition over 40 bits of the pattern whose ends lie inside runs of four equal bits, so that no pump pulse is cut in two. A secant on the phase, held inside the bracket once the charge changes sign, finds the zero, which is the model's lock point. The data of the lock run starts at that phase, and `spo_gap_ui` is the distance between the locked offset and the model's lock point. The core carries 4 pF on VCTRL, the largest pin load.

The `trim` bench follows the tester at the corner's process, 27 C and 1.2 V with the same mismatch sample. It searches the band, finds the VCTRL that sets the ring 1% fast, and runs the detector into the pump at code 16 with a clock that replays that ring's output, so the clock slips through every phase of the data. The wrap of q(theta), the net charge per transition against phase, is bisected to 0.001 UI on short runs at exactly 1.25 GHz, and the tester's mean current of every code comes from q(theta) and the DAC's current per code from operating points of the pump alone, moved by each transition's UP width. Each transition counts once, as in the tester's long mean, so the transitions that end a one-bit run and those that end a longer run are integrated in phase apart and weighed by their share of PRBS7's transitions, one half each. The code nearest the target is kept. The bench then finds the ring's lock voltage at the corner's own supply and temperature and takes the lock point of the kept code there from runs at exactly 1.25 GHz, as the `loop` bench does. It prints `spo_trimmed_ui`, and `spo_untrimmed_ui` from the same runs with the DAC step undone.

The `jitter` bench takes Kvco from the ring at its lock voltage, Kpd from the slope of the mean charge per transition at the lock point at code 16 (runs at exactly 1.25 GHz, as in `loop`), and R, C1 and C2 from an AC run of `ilot_lf` at the corner. It computes H = L / (1 + L) with L = Kpd Z(s) 2 pi Kvco / s at 0.5 and 4 pF on the pin, and prints the worse peaking and bandwidth of the two. Jitter generation is an estimate, because ngspice has no periodic noise analysis. The ring's phase noise comes from the delay stage's `.noise` through the random-walk relation of Hajimiri, Limotyrakis and Lee, "Jitter and Phase Noise in Ring Oscillators", section II, shaped by 1 - H, and the pump's noise from its own `.noise` is shaped by H. Both are integrated from 10 kHz to 100 MHz.

The `band` bench repeats the band search and then reads the ring at VCTRL 0.35 and 0.75 V at the row's supply and temperature with the code held. Its margin is the room left on the tighter side, in percent of 1.25 GHz.

The design-review runs are make targets outside sign-off, recorded in `doc/design_review.rst`.

| Target | Run |
|---|---|
| `make headroom` | `.op` of the CML latch, XOR, buffer, shifter and ring stage at ss_cold, printing each tail's Vds - Vdsat |
| `make detector` | detector alone at exactly 1.25 GHz with the data phase stepped, printing UP and DN widths and the delays that show both XOR pulses shift together |
| `make detector-drift` | the same at ss_cold, ss_hot and ff_cold and at each one's trim condition (its process, 27 C, 1.2 V) |
| `make pump-charge` | pump driven through two `cml_xor` gates at VCTRL 0.35, 0.55 and 0.75 V at the four corners, printing the idle-switch current, the source-node step at each edge, the charge against pulse width from 50 to 400 ps with its UP and DN offsets, an isolated transition against one in a 1010 run, each pair's gate crossing and the drive's delay, the movement of the source and cascode gates through a 1010 run, and the dummy node's excursion |
| `make bias` | `.op` of `ilot_bias` into the real detector, pump and ring at the four corners, printing each copy's error from IREF over 1.08 to 1.32 V |
| `make lock-point CORNER=...` | the detector driving the pump with VCTRL forced through 20 Ohm at the ring's lock voltage, in runs at exactly 1.25 GHz clocked by the ring's own output, at the corner and at its trim condition, printing `lock_ui`, `gain_ratio` and `drift_ui`, the slopes over +-0.01 and +-0.05 UI round the lock point, and the rms distance of one slip's q(theta) from a straight sawtooth |
| `make lock-point-mismatch` | `lock_point` at tt with 10 fixed-seed samples |
| `make crossed` | each block's shortest bench at the crossed corners of `benches/crossed.toml` (`make -j6 crossed`) |
| `make preset-check` | `loop` at tt with the preset 2 mV off its bracketed value |
| `make step-check` | `loop` at tt at a 2 ps maximum step |
| `make loop-trimmed` | `loop` at tt at the balance code that the trim keeps there (`TRIM_CODE`, 13) |
| `make trim CORNER=...` | `trim` at one corner without mismatch |
| `make trim-sweep` | `trim` at every corner with its 10 mismatch samples, 40 runs (`make -j4 trim-sweep` runs the corners side by side) |
| `make tester-check` | `trim` at tt with the whole core read as the tester reads it: VCTRL forced 1% fast through 20 Ohm and PRBS7 for 13 slips at code 16 and at the kept code, the mean current over whole slips beside the model's deck replaying the same runs and the model's figure slip by slip |
| `make trim-shift-check` | `trim` at tt with the slip started 0.01 UI later (R2 of the design review) |
| `make jitter CORNER=...` | `jitter` at one corner |
| `make preset-hold` | `preset_hold` at every corner: `ilot_front` with the filter from a 1 ns ramp of VDD and IREF, VCTRL preset at the corner's lock voltage through 20 Ohm, idle data and a held clock, printing the time after which each pump bias line and the filter's C1 node stays within 1 mV of the operating point (`make -j4 preset-hold`) |
| `make lock-in` | `lock_in` at every corner: the ring at VCTRL 0 V, where the discharged filter starts, at the corner and at the supply and temperature ends of the band row, and the loop model's cycle slips over 1 ms from the largest frequency error, with the loop built as `jitter` builds it (`make -j2 lock-in`) |
| `make cfg-sim`, `make cfg-flow` | the logic benches alone |
| `make tuning` | `vco_tune` at tt for every band code |
| `make plots` | the datasheet's curves in `doc/` from the runs of `make tuning`, `make jitter` at each corner and `make trim-sweep` |

### 3.1 Crossed corners

The locked corners tie slow devices to cold or hot at the low supply and fast devices to cold at the high supply, with the passives following the devices. `make crossed` runs each block's shortest bench once at the crossings the ranges also allow, outside sign-off, on the schematic. The table gives what each run showed. The detector's retiming is counted at 16 data phases, and errors at the phase whose data edge falls on the sampling edge (0.75 ns in the sweep) are those of any sampler.

| Corner | Process, supply, temperature, passives | Detector (`pd_phase`) | Pump (`cp_match`, 10 samples) | Buffer (`buffer_ac`) | Ring (`vco_start`) | Bias (`bias_op`, worst copy over 1.08 to 1.32 V) |
|---|---|---|---|---|---|---|
| ss_cold_high | ss, 1.32 V, -40 C, wcs | retiming errors only with the data edge on the sampling edge, lock -0.018 UI | 0.61% | 76.0 deg | 13.3 ns | 0.40% |
| ff_hot_low | ff, 1.08 V, 85 C, bcs | no retiming error, lock +0.029 UI | 1.21% | 75.4 deg | 26.2 ns | 2.38%, over the 2% target |
| tt_passive_wcs | tt, 1.2 V, 27 C, wcs | retiming errors only with the data edge on the sampling edge, lock -0.015 UI | 0.78% | 76.8 deg | 14.1 ns | 0.62% |
| tt_passive_bcs | tt, 1.2 V, 27 C, bcs | no retiming error, lock -0.003 UI | 0.65% | 74.7 deg | 17.1 ns | 0.69% |
| ss_passive_bcs | ss, 1.08 V, 85 C, bcs | no retiming error, lock +0.055 UI | 1.63% | 77.0 deg | no start at VCTRL 0.35 V | 0.59% |
| ff_passive_wcs | ff, 1.32 V, -40 C, wcs | retiming errors only with the data edge on the sampling edge, lock -0.013 UI | 0.97% | 75.2 deg | 9.2 ns | 0.77% (present pump) |

Two blocks fail. At ss_passive_bcs the ring rests at its balanced point after the supply ramp at VCTRL 0.35 V, so vco_startup is missed there; a wider hysteresis pair with a larger floor current started it but moved the band codes and the loop's Kvco, and was not kept (`doc/failures/ilot_vco.rst`, note 9). At ff_hot_low the bias copies drift to 2.38% at 1.32 V, because both cascode levels follow the supply (`doc/failures/ilot_bias.rst`, note 3). These stand in `signoff/pending` (`crossed_vco_start`, `crossed_bias_copies`). The bias deck's operating point at ff_passive_wcs, which failed with an earlier pump, converges with the present one (note 4).

## 4 Ports

The macro has the following ports. BAL and BAND are static pins of `ilot_core`, driven by the benches through 1 kOhm.

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V | Only supply |
| DIN_P, DIN_N | input | CML, 300 mV single-ended swing, CM VDD - 0.15 V | Data from the limiting amplifier |
| RDATA_P, RDATA_N | output | CML, common mode VDD - 0.15 V, 300 mV single-ended swing at tt and less at 85 C | Retimed data, Q of FF1 |
| RCLK_P, RCLK_N | output | CML, common mode VDD - 0.15 V, 300 mV single-ended swing at tt and less at 85 C | Recovered clock |
| IREF | input | 20 uA sunk by the macro | Bias from the chip's reference |
| VCTRL | analog | 0.35 to 0.75 V, 0.5 to 4 pF of pin load | Filter node, forced and measured by the tester |
| RST_N, CFG_SCK, CFG_SDI, CFG_LE | input | CMOS | Reset and serial load of `ilot_cfg` |
| BAL[4:0], BAND[2:0] | core input | CMOS, static | Balance code (16 is nominal) and band code, from `ilot_cfg` |

## 5 Use

The project needs the machine's sign-off command `signoff`, ngspice 45 and the IHP SG13G2 kit in `$PDK_ROOT`. `signoff` judges every row of the specification from the project's benches. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on the pending list.

Two commands do all the set-up on a fresh machine:

```
make          # the main job: lock to PRBS7 at the typical corner (loop bench)
make test     # unit tests of the measurement code, then signoff run on each configuration
```

`make` prints the loop's figures at tt, and `signoff sim` exits with status 1 if a row of the bench is missed. `make test` passes, because `signoff run` ends in SIGNOFF OPEN with every missed row on the pending list.

The macro has no frequency detector, so VCTRL must be preset near the lock voltage after power-up, through a line of at most 20 Ohm. The preset must be held for at least 3 us after VDD and IREF are valid, because the filter's C1 and the pump's bias lines take up to 2.61 us to settle within 1 mV (ss_hot, `make preset-hold`, extracted pump and schematic bias, detector and filter). The datasheet, section 7, gives the figures of every corner.

`.ci/run` installs the packages it uses (`make` from Debian, `numpy`, `pytest` and `matplotlib` from PyPI), checks the machine's tools (ngspice, Magic, Netgen, KLayout, Icarus, Yosys, OpenROAD and the flow in `$FLOW_HOME`), prints `signoff/pending` and calls `make test`. `make plots` needs `matplotlib`, which the same requirements file installs.

| Folder | Contents |
|---|---|
| `cells/` | SPICE subcircuits, one block a file |
| `model/` | the loop model: slip current, wrap, lock point and trim code, jitter transfer and generation, lock-in range |
| `rtl/` | `ilot_cfg` in SystemVerilog |
| `flow/` | the stock OpenROAD flow's settings, constraints and timing script for `ilot_cfg` |
| `layout/` | Magic script of the drawn pump, its extraction and finger merge, and the layout plot |
| `benches/` | ngspice decks, the Python command benches and the `ilot_cfg` testbench |
| `ilot/` | measurement code: crossings, frequency, settling time, PRBS7 alignment, phase offset, band search, testbench decks, the loop model's elements at a corner |
| `tests/` | unit tests of the measurement code, and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, `ilot_cfg` description, design review record, the design failures met, and the curves with their script |

## 6 Pending

`signoff/pending` lists every row and design target not met, each with its figure and reason. Every part of the specification is built. The rows that stay open are the trimmed offset at ff_cold and in mismatch samples and the jitter-transfer rows at tt and ff_cold, all of which follow from the pump drive's pattern dependence, together with the design targets of the drive, its bias lines, the lock point, the lock-in range, the tester check, the detector's drift, two crossed corners and the CPU budget. The drive's targets could not be met by a drive without memory within the architecture's rules (`doc/failures/ilot_cp.rst`, notes 17 to 19).
