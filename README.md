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

Each leaf block is one hand-written SPICE subcircuit in `cells/`, with the reason for each size beside the device. `ilot_pd`, `ilot_vco` and `ilot_core` are the levels above and are included by the benches.

| Block | Cells | Contents | Supply current at tt |
|---|---|---|---|
| Detector `ilot_pd` | `cml_buf`, `cml_shift`, `cml_latch`, `cml_xor` | input and clock buffers, level shifters to VDD - 0.25 V, FF1, FF2, replica latch, UP and DN XORs | 2.94 mA |
| Charge pump `ilot_cp` | `ilot_cp`, `ilot_cp_amp` | cascoded UP source with the balance DAC, DN sink, steering pairs with CML-to-switch drivers, dummy branch held by a rail-to-rail buffer on a 4.5 pF reservoir | 0.22 mA |
| Filter `ilot_lf` | `ilot_lf` | 2.2 kOhm rppd, 150 pF and 3 pF cmim | none |
| VCO `ilot_vco` | `vco_stage`, `ilot_vi` | four NMOS-pair stages with rppd and cross-coupled PMOS loads and a steered hysteresis pair, V-to-I with a 3-bit band current | 2.38 mA |
| Bias `ilot_bias` | `ilot_bias` | 20 uA copies of IREF for the detector, pump and ring | 0.1 mA |
| Output buffers | `cml_buf` | RDATA and RCLK, each loaded by a CML input and 50 fF | 0.62 mA |

These currents come from the block testbenches at tt on the schematic.

## 2 Results

The table gives every row of the specification with its present figure. Each figure names the run that made it and whether it comes from the schematic, an extracted layout or the model. Rows without a figure stand in `signoff/pending`.

RESULTS_TABLE

## 3 Ports

The macro has the following ports. BAL and BAND are static pins of `ilot_core`, driven by the benches through 1 kOhm.

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V | Only supply |
| DIN_P, DIN_N | input | CML, 300 mV single-ended swing, CM VDD - 0.15 V | Data from the limiting amplifier |
| RDATA_P, RDATA_N | output | CML, same levels | Retimed data, Q of FF1 |
| RCLK_P, RCLK_N | output | CML, same levels | Recovered clock |
| IREF | input | 20 uA sunk by the macro | Bias from the chip's reference |
| VCTRL | analog | 0.35 to 0.75 V | Filter node, forced and measured by the tester |
| BAL[4:0], BAND[2:0] | core input | CMOS, static | Balance code (16 is nominal) and band code |

## 4 Use

The project needs the machine's sign-off command `signoff`, ngspice 45 and the IHP SG13G2 kit in `$PDK_ROOT`. `signoff` judges every row of the specification from the project's benches. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on the pending list.

Two commands do all the set-up on a fresh machine:

```
make          # the main job: lock to PRBS7 at the typical corner (loop bench)
make test     # unit tests of the measurement code, then signoff run on each configuration
```

`.ci/run` installs the packages it uses (`make` from Debian, `numpy` and `pytest` from PyPI), prints `signoff/pending` and calls `make test`. The design-review runs are make targets: `make headroom`, `make detector`, `make pump-charge`, `make preset-check` and `make step-check`.

| Folder | Contents |
|---|---|
| `cells/` | SPICE subcircuits, one block a file |
| `benches/` | ngspice decks and the Python command benches `loop` and `band` |
| `ilot/` | measurement code: crossings, frequency, PRBS7 alignment, phase offset, band search, testbench decks |
| `tests/` | unit tests of the measurement code |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review record and the design failures met |

## 5 Pending

`signoff/pending` lists every row not met with its figure and reason, and every part of the specification that is not built yet: the loop model with the `trim` and `jitter` benches, `ilot_cfg`, the drawn charge pump and the four planted faults.
