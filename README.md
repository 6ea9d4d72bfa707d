# biapa: 2.4 GHz neutralized transmit driver on SKY130

biapa is a 2.4 GHz transmit driver for a SKY130 radio chip. It takes a single-ended 50 ohm input and drives a 50 ohm load at an output 1 dB compression point of at least 8 dBm from a 1.62 to 1.98 V supply. Two pseudo-differential common-source nfet_01v8 stages are coupled by three lumped transformers, and each stage is neutralized by two cross-coupled cap_mim_m3_1 capacitors sized against the pair's own Cgd. A replica-mirror bias generator sets both stages' currents from a 50 uA reference through the transformers' centre taps. A three-cell attenuator at rfin sets the gain in steps of 3 dB (0, -3, -6 and -9 dB), pa_en powers the chain down, and the synthesisable controller biapa_ctrl turns the chain on and ramps its gain one step a clock.

Both pairs, the bias generator and the attenuator are drawn in Magic, and every row of section 3 is judged on their extraction, with the transformers, the matching capacitors and the decoupling of the top level from SPICE. The design, the testbenches, the real-number model and the recorded runs are described in the biapa design report (doc/design.rst).

## 1. Block diagram

The signal path is shown below. Each block is listed with its files in the biapa design report, section 1.

```
         biapa_atten        T1 (k 0.75)          driver pair         T2 (k 0.86)          power pair          T3 (k 0.81)
rfin --> 3 x 3 dB pi --> single-ended --> gp/gn -> Md+ Md- -> dp/dn -> diff -> diff -> gp/gn -> Mp+ Mp- -> dp/dn -> diff --> rfout
50 ohm   att0..att2      tap = vb_drv            Cn crossed          tap = vdd / vb_pa         Cn crossed          tap = vdd    50 ohm
                                ^                                                  ^
                                +--------- biapa_bias (replica mirrors, iref, pa_en) +

clk, rst_n, en, gain[1:0] --> biapa_ctrl --> pa_en, att[2:0]
```

## 2. Pins

The pins of the chain are listed in the following table.

| Pin | Direction | Description |
|---|---|---|
| rfin | input | 2.4 GHz input, 50 ohm, DC path to vss through T1 |
| rfout | output | 2.4 GHz output into 50 ohm, DC path to vss through T3 |
| iref | input | 50 uA reference current sunk by the block. The chip must switch it off with pa_en and bring it to 50 uA within 10 ns after pa_en rises |
| pa_en | input | Enable, CMOS from logic at 1.62 to 1.98 V, high turns the chain on, from biapa_ctrl |
| att0, att1, att2 | input | CMOS from logic at 1.62 to 1.98 V, high switches that 3 dB cell in, thermometer code from biapa_ctrl |
| vdd | supply | 1.62 to 1.98 V |
| vss | ground | |

The ports of the controller biapa_ctrl (rtl/biapa_ctrl.sv, clocked at 32 MHz from the radio's reference) are listed in the following table. Its sequence is described in the biapa design report, section 4.3.

| Port | Direction | Description |
|---|---|---|
| clk | input | 32 MHz clock |
| rst_n | input | Reset, active low, asserted asynchronously and released synchronously through two flip-flops |
| en | input | Transmit request, synchronous to clk |
| gain[1:0] | input | Requested setting: 3 is 0 dB, 2 is -3 dB, 1 is -6 dB, 0 is -9 dB |
| pa_en | output | Enable of the chain |
| att[2:0] | output | Cells switched in, thermometer code: 000, 001, 011 and 111 for gain 3 to 0 |

## 3. Electrical characteristics

Every figure in the following table comes from `signoff run signoff/biapa.toml` in the clean-clone `.ci/run` of commit 2e83046, whose verdict was SIGNOFF OPEN with every open item in signoff/pending. The corners are those of the specification: tt (1.80 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 85 C), ff_cold (1.98 V, -40 C) and ff_hot (1.98 V, 85 C), with slow corners at high and fast corners at low resistance and capacitance. Every transistor block (both pairs, the bias generator and the attenuator) and the kit's sky130_fd_sc_hd__buf_2 cells of the enable and ramp benches were simulated as extracted from their layouts (capacitance only), and the passives of the top level (transformers, matching capacitors, centre-tap and supply decoupling) from SPICE, so signoff marks no row "on the schematic". Every row is at the full-gain setting unless it names another. The table was printed by `make results`, which quotes the run's spec/values.csv and spec/table.md through tcl/quote_table.tcl. It gives each row's figure at each corner as signoff wrote it, then signoff's own worst figure, its place and its status.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Worst | Where | Status |
|---|---|---|---|---|---|---|---|---|---|
| gain (dB) | at least 12 | 19.41 | 19.13 | 15.96 | 24.12 | 19.16 | 15.956 | ss_hot | met |
| ocp1db (dBm) | at least 8 | 11.66 | 11.2 | 10.71 | 12.03 | 12 | 10.707 | ss_hot | met |
| pae (%) | at least 12 | 25.29 | 27.82 | 25.39 | 21.51 | 21.63 | 21.507 | ff_cold | met |
| s12 (dB) | at most -25 | -119.2 to -116.2 (30 samples) |  |  |  |  | -116.15 | tt sample 15 | met |
| mu | at least 1 | 1.23 | 1.243 | 1.262 | 1.205 | 1.219 | 1.2051 | ff_cold | met |
| iq (mA) | at most 30 | 14.06 |  |  |  |  | 14.057 | tt | met |
| neut_drv (%) | at most 30 | 2.756 | 18.57 | 18.75 | 20.71 | 20.48 | 20.705 | ff_cold | met |
| neut_pa (%) | at most 30 | 1.723 | 18.45 | 18.4 | 18.01 | 17.86 | 18.45 | ss_cold | met |
| function_tt (dB) | at least 12 | 19.67 |  |  |  |  | 19.673 | tt | met |
| function (dB) | at least 12 | 19.67 | 19.3 | 16.09 | 24.18 | 19.54 | 16.087 | ss_hot | met |
| quiet (mV) | at most 10 | 1.554e-10 | 2e-06 | 4.1e-06 | 4.973e-11 | 6.889e-12 | 4.1e-06 | ss_hot | met |
| model_ocp1db (dBm) | at least 8 | 11.61 | 11.2 | 10.71 | 12.07 | 11.93 | 10.709 | ss_hot | met |
| model_error (dB) | at most 1 | 0.04774 | 0.001009 | 0.00228 | 0.03999 | 0.07633 | 0.076328 | ff_hot | met |
| s11 (dB) | at most -10 | -17.64 | -14.44 | -13.65 | -17.26 | -17.12 | -13.648 | ss_hot | met (stretch) |
| oip3 (dB) | at least 9 | 16.47 | 9.55 | 11.75 | 10.6 | 11.78 | 9.5499 | ss_cold | met (stretch) |
| ctrl_bench | at most 0 | 0 |  |  |  |  | 0 | tt | met |
| ctrl_reset | at most 0 | 0 |  |  |  |  | 0 | tt | met |
| flow_violations | at most 0 | 0 |  |  |  |  | 0 | tt | met |
| flow_setup_slow (ns) | at least 0 | 18.3 |  |  |  |  | 18.302 | tt | met |
| flow_hold_slow (ns) | at least 0 | 0.8028 |  |  |  |  | 0.8028 | tt | met |
| flow_setup_fast (ns) | at least 0 | 20.15 |  |  |  |  | 20.154 | tt | met |
| flow_hold_fast (ns) | at least 0 | 0.0937 |  |  |  |  | 0.0937 | tt | met |
| spur (dBc) | at most -30 | -52.32 | -50.72 | -55.31 | -54.21 | -50.9 | -50.724 | ss_cold | met |
| s21_band (dB) | at least 12 | 18.89 | 17.13 | 13.81 | 24.12 | 19.16 | 13.814 | ss_hot | met |
| step1 (dB) | at least 2.25, at most 3.75 | 2.908 | 2.81 | 2.928 | 2.816 | 2.99 | 2.8103 | ss_cold | met |
| step2 (dB) | at least 2.25, at most 3.75 | 3.164 | 3.195 | 2.999 | 3.42 | 3.049 | 3.4197 | ff_cold | met |
| step3 (dB) | at least 2.25, at most 3.75 | 3.213 | 3.289 | 3.123 | 3.413 | 3.056 | 3.4127 | ff_cold | met |
| step_range (dB) | at least 8, at most 10 | 9.286 | 9.294 | 9.05 | 9.648 | 9.095 | 9.648 | ff_cold | met |
| s11_steps (dB) | at most -10 | -15.77 | -14.44 | -13.65 | -13.31 | -15.14 | -13.314 | ff_cold | met (stretch) |
| off_current_tt (uA) | at most 1 | 0.001393 |  |  |  |  | 0.0013935 | tt | met |
| off_current (uA) | at most 20 | 0.001393 (vlogic=1.62), 0.001394 (vlogic=1.98) | 0.0002255 (vlogic=1.62), 0.0002261 (vlogic=1.98) | 0.007254 (vlogic=1.62), 0.007255 (vlogic=1.98) | 0.0003152 (vlogic=1.62), 0.0003163 (vlogic=1.98) | 0.2336 (vlogic=1.62), 0.2334 (vlogic=1.98) | 0.23357 | ff_hot vlogic=1.62 | met |
| turn_on_settled (dB) | at most 0.5 | 0.03147 | 0.1233 | 0.1249 | 0.06626 | 0.1424 | 0.14243 | ff_hot | met |
| turn_on (ns) | at most 200 | 88.33 | 111.7 | 113.3 | 72.5 | 71.67 | 113.33 | ss_hot | met |
| turn_on_wait (ns) | at most 125 | 88.33 | 111.7 | 113.3 | 72.5 | 71.67 | 113.33 | ss_hot | met |
| ramp_turn_on (ns) | at most 200 | 89.17 | 106.7 | 107.5 | 74.17 | 75 | 107.5 | ss_hot | met |
| ramp_gain (dB) | at least 12 | 19.52 | 19.03 | 15.87 | 24.12 | 19.44 | 15.872 | ss_hot | met |
| ramp_step (dB) | at most 3.75 | 3.29 | 3.505 | 3.351 | 3.407 | 3.098 | 3.5051 | ss_cold | met |
| ramp_range (dB) | at least 8, at most 10 | 9.367 | 9.32 | 9.091 | 9.584 | 9.237 | 9.5844 | ff_cold | met |
| stress_vds (V) | at most 1.95 | 3.208 | 2.995 | 2.936 | 3.346 | 3.406 | 3.4061 | ff_hot | missed (stretch) |
| stress_vdg (V) | at most 1.95 | 3.213 | 2.869 | 2.996 | 3.212 | 3.522 | 3.522 | ff_hot | missed (stretch) |
| hd2 (dBc) | at most -40 | -81.85 | -81.93 | -79.89 | -81.28 | -78.13 | -78.129 | ff_hot | met (stretch) |
| hd3 (dBc) | at most -30 | -29.07 | -30.5 | -30.75 | -28.2 | -27.86 | -27.86 | ff_hot | missed (stretch) |

s12 is judged over 30 fixed-seed mismatch samples at tt alone, so the row has no figure at the other corners, where the sp runs of the same sign-off read -82.7 to -81.1 dB. off_current is judged with the logic that drives pa_en and att at 1.62 V and at 1.98 V, and its cells give both. iq, function_tt, off_current_tt, ctrl_bench, ctrl_reset and the five flow rows are bounded at tt only. ctrl_bench and ctrl_reset come from a command bench that simulates no corner, and the flow rows from the flow bench, which takes biapa_ctrl through the kit's stock OpenROAD flow and times it at the flow's own slow and fast library corners with a 5% derate (biapa design report, section 4.3). model_ocp1db and model_error compare the real-number model with the transistors (biapa design report, section 5).

The project's own rows are s21_band (the least S21 from 2.400 to 2.4835 GHz), spur, the gain step rows step1 to step_range, the enable rows off_current_tt to turn_on_wait, the ramp rows with the controller in the loop (biapa design report, section 4), and the stretch rows s11_steps (the worst S11 over the four gain settings), stress_vds, stress_vdg, hd2 and hd3. The stretch row s11 of the specification is met at every corner. Its other stretch row, oip3, is the model's figure, taken with two tones each 10 dB below the model's input compression point, and it is met at every corner at that tone level. At lower tone levels, where the third-order products rise 3 dB per dB, the chain's own intercept falls to about its OCP1dB, short of the 9 dB of the row. The model holds the gain and phase of its lowest fit level below that level, so it shows no third-order products there and does not show this (biapa design report, sections 5 and 10). hd2 and hd3 are the second and third harmonics at rfout against the fundamental at OCP1dB. The netlist of the table has no mismatch, so its hd2 shows only the imbalance of the single-ended drive. Over ten fixed-seed mismatch samples at tt, hd2 reads -71.5 dBc at worst and hd3 -27.3 dBc (`make harmonics-record` on commit 9d65346, doc/harmonics_record.rst). The stretch rows stress_vds, stress_vdg and hd3 gate nothing and are missed at one corner or more (section 8).

The design aims above the limits, and the margins of this run against them, are given in the biapa design report, section 3.

## 4. Operating limits

The power pair is stressed past the 0 to 1.95 V range in which the kit documents nfet_01v8 (SkyWater SKY130 PDK documentation, device details, 1.8V NMOS FET). The kit's documentation does not cover the device's lifetime at that stress, so no lifetime is stated. The stretch rows stress_vds and stress_vdg of section 3 give its peak drain and drain-gate voltages at OCP1dB into 50 ohm, and both are missed at every corner. The driver pair, whose drains idle at vdd, is stressed past the same range too, with a peak drain voltage at OCP1dB into 50 ohm of 2.24 V at tt, 2.00 V at ss_cold, 2.06 V at ss_hot, 2.38 V at ff_cold and 2.49 V at ff_hot (pcomp.drv_vds_peak_v of `signoff sim signoff/biapa.toml pcomp --corner tt,ss_cold,ss_hot,ff_cold,ff_hot` on commit 2e83046, which repeats every pcomp figure that sections 3 and 4 quote from the run of section 3).

The available input power at the full-gain setting should stay at or below the top level of the compression run of section 3, which is -6 dBm at tt, -9 dBm at ff_cold and -3 dBm at ff_hot, at most 4 dB past the input compression point. There the power pair's peak Vds and Vdg reach 3.79 V and 4.27 V at ff_hot (pcomp.vds_top_v and vdg_top_v of the same run).

The chain is specified for an available input of at most ICP + 4 dB at the full-gain setting and for a load mismatch of at most 3:1 VSWR at any phase. ICP is the available input at which the gain has fallen 1 dB below its value at -25 dBm, -7.0 dBm at tt and -11.1 dBm at ff_cold in the run of section 3. These are the bounds of the load mismatch record (`make ruggedness-record` on commit 9d65346, whose circuit is that of section 3, doc/rugged_record.rst), within which the chain stays stable into every load, with no spur above -62.6 dBc. The stress is what limits them. At ICP + 4 dB into the 3:1 load the power pair's peak Vds reaches 4.32 V and its peak Vdg 4.50 V at ff_cold.

## 5. Curves

The curves below were plotted by `make plots` (matplotlib from PyPI) from the run of section 3, `signoff run signoff/biapa.toml` in the clean-clone `.ci/run` of commit 2e83046, at tt, ss_cold, ss_hot, ff_cold and ff_hot, as the title of each plot names it. Every transistor block was simulated as extracted from its layout.

The compression curves give the output power and the transducer gain against the available input power at 2.4 GHz from the pcomp bench. The right-hand panel shows the model's curve over the transistor levels of the model bench at tt and at ff_cold, the corner of the highest gain.

![Output power and gain against input power at 2.4 GHz, five corners, and the model against the transistors](doc/compression.png)

The S-parameters give S21 and S11 from 0.1 to 10 GHz from the sp bench.

![S21 and S11 from 0.1 to 10 GHz, five corners](doc/sparameters.png)

The ramp plot gives the ramp bench at tt with biapa_ctrl in the loop and -25 dBm available: pa_en and the attenuator code from the controller, and the output power in windows of two cycles, while en rises with -6 dB requested and -3, 0 and -9 dB follow (biapa design report, section 4.3).

![Ramp bench at tt: pa_en, att[2:0] and the output power](doc/ramp.png)

## 6. Drawn cells

Every transistor block is drawn in Magic by its own Tcl script in layout/, which places the kit's device generator cells and wires them, and `make layout` writes the cells into build/layout/. The transformers, the matching capacitors and the decoupling are not drawn. The drawn cells are listed in the following table, with the figures of `signoff run` on their own configurations at tt, ss_cold and ff_hot in the clean-clone `.ci/run` of commit 2e83046, where every one ended SIGNOFF PASS with no DRC error and an LVS match. Wiring is signoff's CELL.wiring_fF, the capacitance that the extraction adds. The own rows are described in the biapa design report, section 6.

| Cell | Script | Matching | Size (um) | Wiring (fF) | Own row | tt / ss_cold / ff_hot |
|---|---|---|---|---|---|---|
| biapa_drv_pair | biapa_pairs.tcl | D A B A B A B D, 4 fingers of 4 um a unit | 34.98 x 7.40 | 49.5 | neut_drv, at most 30% | 2.76 / 18.5 / 20.4 % |
| biapa_pa_pair | biapa_pairs.tcl | D A B A B A B A B A B D, 8 fingers of 4 um a unit | 70.60 x 7.40 | 145.0 | neut_pa, at most 30% | 1.72 / 18.5 / 17.9 % |
| biapa_bias | biapa_bias.tcl | 37 lvt pfet units, one centroid, nfet D M2 M1 M2 D | 96.61 x 24.03 | 230.3 | bias_side, at most 8%; bias_off, at most 1 uA | 1.65 / 5.96 / 4.00 %; 0.0043 / 0.0071 / 0.0113 uA |
| biapa_atten | biapa_atten.tcl | One row of unit resistors a cell, dummies at its ends | 92.70 x 71.82 | 455.1 | atten_step, at most 0.75 dB | 0.380 / 0.415 / 0.301 dB |

The four cells are shown below (`make layout-plot` on commit 9d65346, whose cells are those of commit 2e83046).

![The four drawn cells, from the top: driver pair, power pair, bias generator and attenuator](doc/biapa_layout.png)

## 7. Use

`signoff` is a tool that the project needs. It supplies the kit models and corners to the testbenches and judges every figure against the limits in signoff/biapa.limits.toml. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending, which lists each unmet row and unbuilt part with its reason. A newcomer runs the following two commands from the project's root.

    make run      # compression table at tt
    make check    # Tcl tests, then signoff run on every configuration in signoff/ side by side

The other targets are listed in the following table.

| Command | Action |
|---|---|
| `make` | Netlists the xschem leaves into build/xschem/ and compiles the controller for the ramp bench into build/sim/ |
| `make test` | The tcltest suite alone |
| `make signoff` | `signoff run` on every configuration in signoff/, without the tests |
| `make results` | The table of section 3 from the last `signoff run signoff/biapa.toml` |
| `make plots` | The curves of section 5 from the last sign-off run (needs matplotlib) |
| `make layout`, `make layout-plot` | The four cells into build/layout/, and doc/biapa_layout.png through the klayout module of $PYTHON_EXE |
| `make crossings` | Every bench at four crossings, written to doc/crossings.rst (biapa design report, section 9) |
| `make ruggedness-record` | The load mismatch record (biapa design report, section 8) |
| `make band-record`, `make coupling-record`, `make twotone-record`, `make harmonics-record`, `make atten-record`, `make touchstone` | The recorded runs of the biapa design report, section 10 |
| `make quiet-record` | The recorded oscillation run of doc/quiet_record.rst |
| `make ctrl-sim`, `make ctrl-fault` | The controller's Icarus benches on hand-written model tables, and on a copy with the planted ramp fault |
| `make flow` | The controller through the stock OpenROAD flow (biapa design report, section 4.3) |
| `signoff sim signoff/biapa.toml BENCH --corner tt` | One testbench at one corner |
| `tclsh tcl/match.tcl` | The matching networks and their impedances |

The tools are ngspice 45, xschem, Magic, Netgen, KLayout, Icarus Verilog, Yosys, OpenROAD with the OpenROAD-flow-scripts flow under FLOW_HOME, tclsh 8.6 with tcllib, and the sky130A kit under PDK_ROOT. `.ci/run` installs the Debian packages, installs Debian's Icarus where none is found, and stops if one of the others is missing. It builds the netlists and layouts once, runs `make check` and `make run` side by side, and prints its own wall and CPU time. `make check` gives `signoff run` six jobs a core, because signoff shares the jobs among the planted faults and reruns each fault's row corner after corner within its share. On a clean clone of commit 972a243 with an empty HOME, `.ci/run` took 946 s wall and 7162 s CPU on eight cores and exited 0, 46 s over the 15-minute budget (section 8). On two cores the same CPU time comes to about an hour. A clean clone of commit 21f5ec4, which differs from 972a243 only in the control flow of pcomp's probe ladder, the enable bench's post script and the documents, gave every figure of section 3 unchanged, but `.ci/run` took 1880 s wall and 14253 s CPU on an eight-core machine whose sign-off spec runs took 826 s against the 434 s of the 972a243 run. On two cores of such a machine the CPU time alone comes to about two hours, the limit of a CI run.

## 8. Open items

The entries of signoff/pending are listed in the following table with their figures and runs. CI stands for the clean-clone `.ci/run` of commit 2e83046, and rugged for `make ruggedness-record` on commit 9d65346.

| Entry | Open item | Figure and run |
|---|---|---|
| stress_bound | stress_vds and stress_vdg missed (at most 1.95 V) | 3.41 V Vds and 3.52 V Vdg at ff_hot (CI) |
| stretch_hd3 | hd3 missed (at most -30 dBc) | -29.07 dBc at tt, -28.20 dBc at ff_cold and -27.86 dBc at ff_hot (CI) |
| rugged_spread | Load mismatch spread rows missed (at most 3 dB) | 3.23 dB at ICP and 4.15 dB at ICP + 4 dB at ff_cold (rugged) |
| rugged_stress | Load mismatch stress rows missed (at most 1.95 V) | 3.98 V Vds and 3.82 V Vdg at ICP, 4.32 V and 4.50 V at ICP + 4 dB, at ff_cold (rugged) |
| rugged_ringdown | Load mismatch ring-down rows missed (at most 5 ns) | 7.5 ns into 150 ohm, with the tail under -103 dBc (rugged) |
| ci_time | CI over its 15-minute budget on eight cores | 946 s wall, 7162 s CPU (clean clone of commit 972a243), and 1880 s wall, 14253 s CPU on a slower machine (clean clone of commit 21f5ec4) |
| biapa:faults:swapped_output_balun | Listed miss of the model_ocp1db row | The model's OCP1dB rises instead of falling (13.29 dBm at tt, CI), and the same patch is caught by gain |
| biapa:faults:slow_tap_feed | Listed miss of the turn_on_settled row | Not caught (CI), because the chain simulates the drawn bias generator, which the schematic patch leaves as it is, and the same patch fails LVS of biapa_bias (slow_tap_feed_lvs) |

The stress is stated in section 4. It rose with the bias change that met oip3, because OCP1dB rose by up to 2.4 dB at ff_cold. The third harmonic is filtered by the output tank alone, and no design change to reduce it has been tried. The ring-down is a smooth decay of the output tank, whose loaded Q rises into 150 ohm (doc/failures.rst, note 23). exchanged_return_resistor is the circuit fault that the model's OCP1dB row catches (biapa design report, section 7).

Two items stand outside signoff/pending. The transformers, the matching capacitors and the decoupling are not drawn, so the wiring between the drawn cells and the transformers is not in the simulations. Once they are drawn, the magnetic coupling from T3's secondary (rfout) to T1's primary (rfin) must be kept under 0.01 (biapa design report, section 10). A coupling from T1's primary to T3's primary, the winding on the power pair's drains, takes mu below 1 at ff_cold at couplings well under 0.01, so it must be kept lower still, and its bound is not established. The model's gain steps are small-signal, so its output at the lower settings does not show the attenuator's own distortion, which doc/atten_record.rst bounds to 0.026 dB at +3 dBm.

The design review of the plan is kept in doc/design_review.rst, and each design failure met so far is described in doc/failures.rst.
