# biapa: 2.4 GHz neutralized transmit driver on SKY130

biapa is a 2.4 GHz transmit driver for a SKY130 radio chip. It takes a single-ended 50 ohm input and drives 50 ohm at an output 1 dB compression point of at least 8 dBm. Two pseudo-differential common-source nfet_01v8 stages are coupled by three lumped transformers. Each stage is neutralized by two cross-coupled cap_mim_m3_1 capacitors (Cn), each from one drain to the opposite gate and sized against the pair's own Cgd, so that the gate-drain feedback no longer sets reverse isolation and stability. A replica-mirror bias generator sets both stages' currents from a 50 uA reference and reaches the gates through the transformers' centre taps.

A three-cell attenuator at rfin sets the gain in steps of 3 dB (0, -3, -6 and -9 dB), and pa_en powers the chain down. The synthesisable controller biapa_ctrl turns the chain on and ramps its gain one step a clock (section 9).

Every transistor block is drawn in Magic and passes DRC and LVS: both neutralized pairs, the bias generator and the attenuator. Every row of the specification is judged with their capacitance-only extraction, while the transformers, the matching capacitors and the decoupling of the top level are simulated from SPICE. A real-number SystemVerilog model of the chain, fitted from the transistors at each corner, gives the system view (section 8).

## 1. Block diagram

The signal path is shown below.

```
         biapa_atten        T1 (k 0.75)          driver pair         T2 (k 0.86)          power pair          T3 (k 0.81)
rfin --> 3 x 3 dB pi --> single-ended --> gp/gn -> Md+ Md- -> dp/dn -> diff -> diff -> gp/gn -> Mp+ Mp- -> dp/dn -> diff --> rfout
50 ohm   att0..att2      tap = vb_drv            Cn crossed          tap = vdd / vb_pa         Cn crossed          tap = vdd    50 ohm
                                ^                                                  ^
                                +--------- biapa_bias (replica mirrors, iref, pa_en) +

clk, rst_n, en, gain[1:0] --> biapa_ctrl --> pa_en, att[2:0]
```

The blocks are listed in the following table.

| Block | File | Content |
|---|---|---|
| biapa | spice/biapa.spice | Top level, damped centre-tap and supply decoupling |
| biapa_atten | xschem/biapa_atten.sch, layout/biapa_atten.tcl | Three switched 3 dB pi cells of res_generic_po units, nfet_01v8 bypass, shunt and thru switches |
| biapa_balun_in | spice/biapa_balun_in.spice | T1, lp 5 nH, ls 8 nH, MIM matching capacitors |
| biapa_drv_pair | xschem/biapa_drv_pair.sch, layout/biapa_pairs.tcl | 2 x nfet_01v8 48 um / 0.15 um, Cn 11.6 fF crossed |
| biapa_interstage | spice/biapa_interstage.spice | T2, lp 5.7 nH, ls 12 nH, MIM tuning, poly damping resistor across the driver drains |
| biapa_pa_pair | xschem/biapa_pa_pair.sch, layout/biapa_pairs.tcl | 2 x nfet_01v8 160 um / 0.18 um, Cn 40.5 fF crossed |
| biapa_balun_out | spice/biapa_balun_out.spice | T3, lp 5 nH, ls 1.5 nH, about 170 ohm differential at the drains, 2.9 ohm poly in the secondary return for low-frequency stability |
| biapa_xfmr | spice/biapa_xfmr.spice | Lumped centre-tapped transformer, winding Q of 10 at 2.4 GHz |
| biapa_bias | xschem/biapa_bias.sch, layout/biapa_bias.tcl | Reference mirror, pfet mirrors, replica diodes, poly feed resistors, power-down switches |
| biapa_ctrl | rtl/biapa_ctrl.sv | Enable and gain-ramp sequencer, synthesised on sky130hd |
| biapa_model | model/biapa_model.sv | Real-number model of the chain on the complex envelope, AM-AM and AM-PM read from a table, gain step and turn-on |

The pins of the IP are listed in the following table.

| Pin | Direction | Description |
|---|---|---|
| rfin | input | 2.4 GHz input, 50 ohm, DC path to vss through T1 |
| rfout | output | 2.4 GHz output into 50 ohm, DC path to vss through T3 |
| iref | input | 50 uA reference current sunk by the block, which the chip must switch off with pa_en |
| pa_en | input | Enable, CMOS from logic at 1.62 to 1.98 V, high turns the chain on, from biapa_ctrl |
| att0, att1, att2 | input | CMOS from logic at 1.62 to 1.98 V, high switches that 3 dB cell in, thermometer code from biapa_ctrl |
| vdd | supply | 1.62 to 1.98 V |
| vss | ground | |

## 2. Results

Every figure below comes from `signoff run signoff/biapa.toml` in the clean-clone `.ci/run` of commit 078467b, whose verdict was SIGNOFF OPEN with every open item in signoff/pending. Every transistor block (both pairs, the bias generator and the attenuator) was simulated as extracted from its layout (capacitance only), and so was the kit's sky130_fd_sc_hd__buf_2 that carries the logic to the chain in the enable and ramp benches. The passives of the top level (transformers, matching capacitors, centre-tap and supply decoupling) were simulated from SPICE. signoff marks no row "on the schematic". The corners are those of the specification: tt (1.80 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 85 C), ff_cold (1.98 V, -40 C) and ff_hot (1.98 V, 85 C), with slow corners at high and fast corners at low resistance and capacitance. Every row of the chain is at the full-gain setting unless it names another. The table was printed by `make results`, which quotes the run's spec/values.csv and spec/table.md through tcl/quote_table.tcl. It gives each row's figure at each corner as signoff wrote it, followed by signoff's own worst figure, its place and its status.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Worst | Where | Status |
|---|---|---|---|---|---|---|---|---|---|
| gain (dB) | at least 12 | 19.56 | 19.12 | 16.06 | 24.44 | 19.55 | 16.059 | ss_hot | met |
| ocp1db (dBm) | at least 8 | 10.92 | 10.75 | 10.08 | 9.615 | 10.62 | 9.6148 | ff_cold | met |
| pae (%) | at least 12 | 23.65 | 27.17 | 24.26 | 15.14 | 18.12 | 15.137 | ff_cold | met |
| s12 (dB) | at most -25 | -120 to -117.8 (30 samples) |  |  |  |  | -117.85 | tt sample 15 | met |
| mu | at least 1 | 1.23 | 1.243 | 1.262 | 1.205 | 1.219 | 1.2051 | ff_cold | met |
| iq (mA) | at most 30 | 13.66 |  |  |  |  | 13.659 | tt | met |
| neut_drv (%) | at most 30 | 2.708 | 18.61 | 18.79 | 20.64 | 20.42 | 20.641 | ff_cold | met |
| neut_pa (%) | at most 30 | 1.732 | 18.48 | 18.44 | 18.04 | 17.88 | 18.483 | ss_cold | met |
| function_tt (dB) | at least 12 | 19.62 |  |  |  |  | 19.622 | tt | met |
| function (dB) | at least 12 | 19.62 | 19.13 | 16.08 | 24.26 | 19.69 | 16.082 | ss_hot | met |
| quiet (mV) | at most 10 | 1e-07 | 1.2e-06 | 2.8e-06 | 1.187e-11 | 2.542e-11 | 2.8e-06 | ss_hot | met |
| model_ocp1db (dBm) | at least 8 | 10.85 | 10.75 | 10.08 | 10.04 | 10.47 | 10.036 | ff_cold | met |
| model_error (dB) | at most 1 | 0.06594 | 0.004215 | 0.005207 | 0.4214 | 0.1461 | 0.42135 | ff_cold | met |
| s11 (dB) | at most -10 | -9.118 | -11.09 | -11.29 | -7.22 | -7.538 | -7.2203 | ff_cold | missed (stretch) |
| oip3 (dB) | at least 9 | 11.79 | 14.54 | 17.6 | 7.69 | 8.945 | 7.6901 | ff_cold | missed (stretch) |
| ctrl_bench | at most 0 | 0 |  |  |  |  | 0 | tt | met |
| ctrl_reset | at most 0 | 0 |  |  |  |  | 0 | tt | met |
| spur (dBc) | at most -30 | -52.75 | -54.47 | -58.5 | -54.91 | -51.58 | -51.582 | ff_hot | met |
| s21_band (dB) | at least 12 | 18.97 | 17.27 | 14.05 | 24.44 | 19.55 | 14.053 | ss_hot | met |
| step1 (dB) | at least 2.25, at most 3.75 | 2.995 | 3.041 | 3.275 | 2.639 | 2.949 | 2.6388 | ff_cold | met |
| step2 (dB) | at least 2.25, at most 3.75 | 3.017 | 3.133 | 2.975 | 3.175 | 2.839 | 3.1755 | ff_cold | met |
| step3 (dB) | at least 2.25, at most 3.75 | 3.031 | 3.17 | 3.008 | 3.202 | 2.829 | 3.2018 | ff_cold | met |
| step_range (dB) | at least 8, at most 10 | 9.043 | 9.344 | 9.258 | 9.016 | 8.617 | 8.6173 | ff_hot | met |
| off_current_tt (uA) | at most 1 | 0.0009145 |  |  |  |  | 0.0009145 | tt | met |
| off_current (uA) | at most 20 | 0.0009142 (vlogic=1.62), 0.0009151 (vlogic=1.98) | 0.0002046 (vlogic=1.62), 0.0002052 (vlogic=1.98) | 0.004916 (vlogic=1.62), 0.004917 (vlogic=1.98) | 0.0002734 (vlogic=1.62), 0.0002745 (vlogic=1.98) | 0.1314 (vlogic=1.62), 0.1313 (vlogic=1.98) | 0.13138 | ff_hot vlogic=1.62 | met |
| turn_on_settled (dB) | at most 0.5 | 0.004602 | 0.0397 | 0.03471 | 0.0313 | 0.02982 | 0.039703 | ss_cold | met |
| turn_on (ns) | at most 200 | 81.67 | 99.17 | 100.8 | 67.5 | 68.33 | 100.83 | ss_hot | met |
| turn_on_wait (ns) | at most 125 | 81.67 | 99.17 | 100.8 | 67.5 | 68.33 | 100.83 | ss_hot | met |
| ramp_turn_on (ns) | at most 200 | 81.67 | 97.5 | 99.17 | 66.67 | 68.33 | 99.167 | ss_hot | met |
| ramp_gain (dB) | at least 12 | 19.51 | 19.02 | 16 | 24.15 | 19.57 | 16.004 | ss_hot | met |
| ramp_step (dB) | at most 3.75 | 3.053 | 3.271 | 3.264 | 3.151 | 2.939 | 3.2707 | ss_cold | met |
| ramp_range (dB) | at least 8, at most 10 | 9.001 | 9.285 | 9.236 | 8.755 | 8.608 | 8.6078 | ff_hot | met |
| stress_vds (V) | at most 1.95 | 3.044 | 2.887 | 2.807 | 2.971 | 3.13 | 3.1295 | ff_hot | missed (stretch) |
| stress_vdg (V) | at most 1.95 | 2.896 | 2.645 | 2.699 | 2.627 | 3.028 | 3.0278 | ff_hot | missed (stretch) |

signoff judges s12 over 30 fixed-seed mismatch samples at tt alone, so the row has no figure at the other corners, where the sp runs of the same sign-off read -83.7 to -82.0 dB. The row off_current is judged with the logic that drives pa_en and att at 1.62 V and at 1.98 V, and its cells give both. The rows iq, function_tt, off_current_tt, ctrl_bench and ctrl_reset are bounded at tt only, and ctrl_bench and ctrl_reset come from one command bench that simulates no corner (section 9). model_ocp1db and model_error come from the model bench (section 8). The project's rows are s21_band, the least S21 across the 2.400 to 2.4835 GHz band, spur, the gain step rows step1 to step_range, the enable rows off_current_tt, off_current, turn_on, turn_on_settled and turn_on_wait, and the ramp rows with the controller in the loop (section 9). The stretch rows s11, oip3, stress_vds and stress_vdg are missed at one corner or more and gate nothing (section 12). The five rows of the controller's flow have no figure in this table, because signoff refuses the figures of a command bench that reads no netlist of the chain. They stand in signoff/pending with a reason starting 'tool:', and the flow script's own figures stand in for them (section 9).

The design aims above the limits gate nothing and are not in the table: 2 dB on gain, 1 dB on s21_band, 1 dB on OCP1dB, 3 points on PAE, 10 dB on S12, a least mu of 1.2, and a model error of 0.3 dB. The run holds every aim but one, with a least gain of 16.06 dB and a least s21_band of 14.05 dB at ss_hot, an OCP1dB of 9.61 dBm, a PAE of 15.14% and a mu of 1.205 at ff_cold, and a worst S12 sample of -117.9 dB. The model error is 0.42 dB at ff_cold, above its aim (section 8). Against the run on commit 9c9f598, where the attenuator and the bias generator were schematics with estimated wire loads and the bias generator's pfet mirror was of pfet_01v8, the lvt mirror raises both pairs' currents, most at ss_cold, so the least gain rose by 0.95 dB at ss_hot, while OCP1dB fell by 0.52 dB and PAE by 1.5 points at ff_cold (doc/failures.rst, note 20). The attenuator's switches are drawn in wide fingers (section 3).

After that run the bias generator's mirror was changed to 4.11 mA a side for the driver and 1.14 mA for the power pair, and T2's Xcg from 8.5 to 8.4 um, so that the model's OIP3 lies at least 9.9 dB above its OCP1dB at every corner (sections 5 and 8, doc/failures.rst, note 30). No full sign-off run has been made of that design yet. The rows that the change moves were run with `signoff sim signoff/biapa.toml BENCH --corner tt,ss_cold,ss_hot,ff_cold,ff_hot` on commit 69f9beb (sp, idle and neut on the commits up to 9d69da9 that followed it, whose circuits and benches are the same), every transistor block extracted, for the benches sp (with `--samples 0`, so the s12 row's mismatch samples were not run), pcomp, neut, idle and model. The figures are listed in the following table.

| Row | tt | ss_cold | ss_hot | ff_cold | ff_hot | Worst |
|---|---|---|---|---|---|---|
| gain (dB) | 18.28 | 18.28 | 15.10 | 22.79 | 17.80 | 15.10 |
| s21_band (dB) | 17.97 | 16.53 | 13.21 | 22.79 | 17.80 | 13.21 |
| ocp1db (dBm) | 11.68 | 11.22 | 10.71 | 11.93 | 12.05 | 10.71 |
| pae (%) | 25.25 | 27.75 | 25.22 | 21.14 | 21.62 | 21.14 |
| mu | 1.230 | 1.243 | 1.262 | 1.205 | 1.219 | 1.205 |
| s12, nominal (dB) | -119.3 | -83.5 | -82.9 | -82.6 | -82.4 | -82.4 |
| iq (mA) | 14.06 | | | | | 14.06 |
| quiet (mV) | 1.8e-10 | 2.0e-06 | 4.1e-06 | 2.0e-11 | 1.2e-11 | 4.1e-06 |
| model_ocp1db (dBm) | 11.65 | 11.23 | 10.72 | 11.94 | 12.00 | 10.72 |
| model_error (dB) | 0.030 | 0.010 | 0.008 | 0.009 | 0.049 | 0.049 |
| oip3 (dB) | 17.07 | 10.01 | 12.43 | 9.93 | 11.82 | 9.93 |
| neut_drv (%) | 2.76 | 18.57 | 18.75 | 20.71 | 20.48 | 20.71 |
| neut_pa (%) | 1.72 | 18.45 | 18.40 | 18.01 | 17.86 | 18.45 |
| s11 (dB) | -9.12 | -11.09 | -11.29 | -7.21 | -7.53 | -7.21 |
| stress_vds (V) | 3.22 | 3.00 | 2.94 | 3.32 | 3.43 | 3.43 |
| stress_vdg (V) | 3.23 | 2.88 | 3.00 | 3.17 | 3.55 | 3.55 |

Every binding row of these benches was met, and every design aim of gain, band gain, OCP1dB, PAE and mu was held, with OCP1dB and PAE least at ss_hot (10.71 dBm) and ff_cold (21.14%). The quiescent current at tt rose from 13.66 to 14.06 mA. Because OCP1dB rose by up to 2.3 dB at ff_cold, the power pair's peak Vds and Vdg at OCP1dB rose too, to 3.43 and 3.55 V at ff_hot, so the stress rows are missed by more than in the section 2 run. The enable, steps, ramp and ctrl benches and the planted faults of signoff/biapa.toml were not run again after the change.

The compression curves and the S-parameters of the same run are plotted below (`make plots`, which needs matplotlib from PyPI and reads the last sign-off run). The right-hand panel shows the model's curve over the transistor levels of the model bench at tt and at ff_cold, the corner with the largest model error.

![Output power and gain against input power at 2.4 GHz, five corners, and the model against the transistors](doc/compression.png)

![S21 and S11 from 0.1 to 10 GHz, five corners](doc/sparameters.png)

The power pair is stressed past the nfet_01v8 operating voltage at large drive. At OCP1dB the peak drain voltage is 2.81 to 3.13 V and the peak drain-gate voltage 2.63 to 3.03 V over the five corners (pcomp.vds_peak_v and vdg_peak_v, same run), and at the top compression level, at most 4 dB past the input compression point, they reach 3.39 V and 3.44 V at ff_hot (pcomp.vds_top_v and vdg_top_v). The available input power at the full-gain setting should therefore stay at or below the top level of that run, which is -6 dBm at tt and -12 dBm at ff_cold. A 3:1 load mismatch raises both peaks further (section 10). The project's stretch rows stress_vds and stress_vdg print both peaks against the 0 to 1.95 V range in which the kit documents nfet_01v8 (SkyWater SKY130 PDK documentation, device details, 1.8V NMOS FET), and both are missed at every corner.

## 3. Layout

Every transistor block is drawn in Magic by one Tcl script of its own in layout/, which places the kit's device generator cells and paints the wiring by hand. `make layout` runs every script and writes the cells into build/layout/. The transformers, the matching capacitors and the centre-tap and supply decoupling of the top level are not drawn, and they are simulated from SPICE.

The pairs are drawn by layout/biapa_pairs.tcl. Each pair is one row of units with their own tap rings, which overlap exactly so that together they form one p+ tap ring to vss around every unit. The units of the two sides alternate (A B A B), and a two-finger dummy unit with gate, source and drain on vss closes each end of the row. Every shape of the gp and dp side is painted again turned by 180 degrees about the centre, where it becomes the gn and dn side, so both Cn sit mirror-symmetric outside the row ends and both cross-coupling wires have the same length.

The bias generator is drawn by layout/biapa_bias.tcl. Every ratio of the pfet mirror is built from one pfet_01v8_lvt unit of 4 um by 1 um in a single row of 37 units with abutted rings, ordered D B B A B B C B B A B B C B B A B B A B B A B B C B B A B B C B B A B B D (A the diode M3 of seven units, B the driver's M4 of 24 units, C the power pair's M5 of four units, D a dummy on vdd). The row is symmetric about its middle unit, so the three devices share one centroid. Dummies stand only at the ends of the row, because a dummy ties its gate to the ring under the gate bus. The reference mirror is D M2 M1 M2 D of an nfet unit of the same size. The replicas keep the pairs' 4 um fingers at L = 0.15 and 0.18 um, each between two copies of itself tied to vss, and the feed resistors and the power-down switches sit beside them.

The attenuator is drawn by layout/biapa_atten.tcl. Each pi cell is one row of identical res_generic_po units (2 by 3.8 um) in one guard ring, ordered dummy, input shunt arm, series arm, output shunt arm, dummy, so each step is a ratio of like resistors of one row and follows the resistance corners. The three cells lie in a row with each bypass switch under its series arm and the shunt switches under their arms, and the thru switch lies under the middle of the row. The end dummies are tied to the ring on vss. The switches are drawn in wide fingers, the thru switch as 14 of 20 um, each bypass switch as 6 of 20 um and each shunt switch as 2 of 12.5 um, so that the extracted cell has 50 transistors and the chain's benches run in about the time that the schematic took (doc/failures.rst, note 24).

The drawn cells are listed in the following table, with the figures of `signoff run` on their own configurations in the clean-clone `.ci/run` of commit 078467b. Wiring is signoff's CELL.wiring_fF, the capacitance that the extraction adds.

| Cell | Script | Matching | Size (um) | Wiring (fF) | Own row | tt / ss_cold / ff_hot |
|---|---|---|---|---|---|---|
| biapa_drv_pair | biapa_pairs.tcl | D A B A B A B D, 4 fingers of 4 um a unit | 34.98 x 7.40 | 49.5 | neut_drv, at most 30% | 2.76 / 18.5 / 20.4 % |
| biapa_pa_pair | biapa_pairs.tcl | D A B A B A B A B A B D, 8 fingers of 4 um a unit | 70.60 x 7.40 | 145.0 | neut_pa, at most 30% | 1.72 / 18.5 / 17.9 % |
| biapa_bias | biapa_bias.tcl | 37 lvt pfet units, one centroid, nfet D M2 M1 M2 D | 96.61 x 24.03 | 230.3 | bias_side, at most 8%; bias_off, at most 1 uA (run of commit a9d802c) | 1.65 / 5.96 / 4.00 %; 0.0077 / 0.028 / 0.0051 uA |
| biapa_atten | biapa_atten.tcl | One row of unit resistors a cell, dummies at its ends | 92.70 x 71.82 | 455.1 | atten_step, at most 0.75 dB | 0.380 / 0.415 / 0.301 dB |

Each cell has an analog configuration in signoff/ at tt, ss_cold and ff_hot, and every one ended SIGNOFF PASS, with no error in the kit's KLayout and Magic DRC decks and an LVS match (4 devices and 5 ports for each pair, 15 devices and 6 ports for biapa_bias, 56 devices and 7 ports for biapa_atten, after signoff merges parallel devices and series resistors and drops shorted dummies). The pairs' row is the neutralization residual, from benches/neut_pair_drv.sp and neut_pair_pa.sp, which hold the pair alone at the side current that biapa_bias sets at tt (5.13 and 1.64 mA) through an ideal servo. The rows of biapa_drv_pair, biapa_pa_pair and biapa_bias in the table come from `signoff run` of their configurations on commit afafa59 with these servo currents and the mirror of section 5, which ended SIGNOFF PASS with the LVS matches given here. The drawn wiring adds about 1.8 fF of Cgd to the driver pair and 6.6 fF to the power pair (neut at tt, schematic pairs of commit 3bba244 against extracted pairs of commit fb6d926), so the power pair's Cn was enlarged from 4.25 to 4.35 um a side to stay about 2% under its extracted Cgd at tt.

The bias generator's row, bias_side, comes from benches/bias.sp, which holds the cell with chip_iref, the centre-tap decoupling and one side of each pair as the tap loads. It prints the worse error of the two side currents against iref times the mirror ratios (4.11 mA for the driver side, 1.14 mA for the power side) after pa_en rises, with each side's drain held at its tap voltage by an ideal follower of the bench, so that channel-length modulation does not hide the ratio. With the drains at vdd the same run gives 5.13 and 1.64 mA at tt. The limit lies under one M3 unit in seven (14%) and one M5 unit in four (25%), so the planted fault bias_missing_unit, one M5 unit left unconnected in the layout, fails it at every corner (22.7 to 24.7%), while one M4 unit in 24 (4.2%) lies under it. These figures come from `signoff run signoff/biapa_bias.toml` with the mirror of section 5, and the bias_off figures from the run on commit a9d802c. The planted fault slow_tap_feed_lvs lengthens the power pair's feed resistor in the schematic alone and fails LVS. The pfet mirror is built of pfet_01v8_lvt units, because standard pfet units left the reference mirror too little headroom at ss_cold, where the side currents fell 21% under the ratios (doc/failures.rst, note 20). The second row, bias_off, comes from the same run of the bench, in which pa_en falls again at 1.2 us. It prints the current of both pairs, twice one side of each with its drain at vdd, from 500 to 600 ns after pa_en falls, against the chain's 1 uA power-down current at tt, so it judges the pull-downs M12 and M13 that discharge both taps. It was added after the drawn cells' review found no row on them (doc/design_review.rst, G3), and its figures are from `signoff run signoff/biapa_bias.toml` on commit a9d802c, whose other figures are those of the table. The planted fault open_tap_pulldowns leaves the drains of both pull-downs open in the layout, so the taps stay charged on their decoupling, and the pairs then draw 28.3 to 41.9 uA at the three corners, which fails the row. The attenuator's row, atten_step, is the largest departure of its three steps from 3 dB, alone between 50 ohm ports (benches/atten.sp). With its first layout of 4 um fingers, its four RF nets carried 15 to 23 fF each and its first step read about 0.12 dB less than on the schematic (doc/failures.rst, note 21).

The planted fault tests/faults/layout_uncrossed_cn.patch wires one drawn Cn of the power pair to its own side's gate. LVS of biapa_pa_pair fails under it, and in signoff/biapa.toml the same patch makes neut_pa read 95.8% at ff_cold.

The four cells are shown below, as drawn (`make layout-plot`, commit 2b992ac).

![The four drawn cells, from the top: driver pair, power pair, bias generator and attenuator](doc/biapa_layout.png)

## 4. Use

`signoff` is a tool that the project needs: it supplies the kit models and corners to the testbenches and judges every figure against the limits in signoff/biapa.limits.toml. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending, which lists each unmet row and unbuilt part with its reason.

    make run      # compression table at tt
    make check    # Tcl tests, then signoff run on every configuration in signoff/ and the controller's flow side by side

`make` netlists the xschem leaves into build/xschem/ and compiles the controller for the ramp bench into build/sim/. `make test` runs the tcltest suite alone, `tclsh tcl/match.tcl` prints the matching networks and their impedances, and `make quiet-record` repeats the recorded oscillation run of doc/quiet_record.rst. `make results` prints the table of section 2 from the last sign-off run, `make crossings` runs the crossings of section 7, and `make band-record`, `make coupling-record`, `make twotone-record` and `make touchstone` repeat the recorded runs of section 11, as does `make atten-record`, and `make ruggedness-record` runs the load mismatch record of section 10. `make ctrl-sim` runs the controller's Icarus benches on hand-written model tables, `make ctrl-fault` runs them on a copy with the planted ramp fault, and `make flow` takes the controller through the stock OpenROAD flow (section 9). One testbench at one corner runs with `signoff sim signoff/biapa.toml BENCH --corner tt`. `make layout` draws the four cells into build/layout/, and `make layout-plot` redraws doc/biapa_layout.png through the klayout module of $PYTHON_EXE. The tools are ngspice 45, xschem, Magic, Netgen, KLayout, Icarus Verilog, Yosys, OpenROAD with the OpenROAD-flow-scripts flow under FLOW_HOME, tclsh 8.6 with tcllib, and the sky130A kit under PDK_ROOT. `.ci/run` installs the Debian packages, installs Debian's Icarus where none is found, and stops if one of the others is missing. It runs `make check` and then `make run`.

## 5. Operating point

The driver pair runs class A at 4.11 mA a side by the mirror ratio, and draws 5.13 mA at vdd = 1.8 V through channel-length modulation. The power pair is biased class AB near threshold at 1.14 mA a side by the mirror ratio (1.64 mA at 1.8 V), where the rise of its transconductance with drive offsets the compression of its own current, so its gain stays flat up to the knee at every corner. At 1.5 mA a side the power pair sat too far above threshold at the fast corners, where its current at 1.98 V lies furthest above the ratio, and it compressed from small signals. Together with the soft compression that the power gates' capacitance brings about through the interstage, this held the model's two-tone intercept only 7.7 dB above its OCP1dB at ff_cold (doc/failures.rst, note 30). The driver's current was raised from 3.6 mA to win back the gain at the top of the band at ss_hot that the lower power current costs. The power pair uses L = 0.18 um, because at 0.15 um drain-induced barrier lowering raised its idle current at 1.98 V and -40 C and the chain compressed 1 dB below 8 dBm at ff_cold (doc/failures.rst, note 5). The replicas keep the stages' finger width and length, so the bias tracks process and temperature, while channel-length modulation lets the idle current rise with supply. The quiescent current at tt and 1.8 V is 14.06 mA (`signoff sim signoff/biapa.toml idle --corner tt` on commit 69f9beb, every transistor block extracted), and the run at 1.62 and 1.98 V was not repeated after the change. The supply current at OCP1dB at 1.98 V is 37.0 mA at ff_cold and 36.7 mA at ff_hot, the supply power given by the pae, ocp1db and icp1db figures of `signoff sim signoff/biapa.toml pcomp` on the same commit, divided by 1.98 V. The attenuator draws no supply current but its inverters' leakage, so the supply current is that of full gain at every setting. The tanks are sized on the extracted pairs and tuned above 2.4 GHz, so the slow corners, whose tanks sit lowest, keep 13.5 dB at 2.4835 GHz. A lower damping resistor or a tank tuned higher still costs band gain or OCP1dB at ff_cold (doc/failures.rst, note 15). The interstage's gate capacitor Xcg also trades the two-tone margin at ff_cold against the band gain at ss_hot, and 8.4 um holds both (note 30). S21 at 2.4 GHz lay within 0.7 dB of each corner's largest S21 on the 40-points-a-decade sweep of the run on commit 55836cd, before the attenuator, whose peaks fall at 2.37 GHz at tt and the slow corners and at 2.51 GHz at the fast corners. The output balun presents about 170 ohm differential to the power drains, which allows a drain swing of about 1.4 V a side at the compression point (peak drain 3.22 V at tt in the pcomp run on commit 69f9beb).

## 6. Testbenches

The testbenches are plain ngspice decks in benches/, and their post scripts in tcl/ print the figures. Every bench of the chain drives rfin from a 50 ohm source, loads rfout with 50 ohm, and feeds vdd through 1 nH and 0.3 ohm. iref comes from chip_iref (benches/chip_iref.spice), a model of the chip's reference: a 50 uA source switched by pa_en into a pfet mirror from vdd, so that its current is counted in every supply figure. Unless a bench sets them, pa_en is tied to vdd and att0 to att2 to vss (full gain).

| Bench | Run | Figures |
|---|---|---|
| sp | .sp from 0.1 to 10 GHz, a point at 2.4 GHz, and 11 points from 2.400 to 2.4835 GHz | s21_db, s12_db, s11_db, s22_db, s21_band_db, s21_band_ghz, mu_min, mu_min_ghz |
| neut | .ac at 2.4 GHz of each pair alone at its bias, drains driven differentially and in common mode | drv_residual_pct, pa_residual_pct, drv_cgd_ff, pa_cgd_ff, drv_cn_ff, pa_cn_ff |
| pcomp | Transients at -25 dBm and seven levels at most 2 dB apart across the knee, 20 cycles to settle and 30 measured | gain_db, ocp1db_dbm, icp1db_dbm, pae_pct, pout_max_dbm, vds_peak_v, vdg_peak_v, drv_vds_peak_v, drv_compression_db, spur_dbc, per-level fundamentals |
| idle | 400 ns transient, vdd ramped from 0 V, differential and common-mode kicks at 150 ns | iq_ma, ripple_mv and its five parts |
| model | Command bench: pcomp's ladder and eight fit levels on the transistors, then the fitted model in Icarus over the ladder and with two tones (section 8) | ocp1db_dbm, error_db, oip3_margin_db, transistor_ocp1db_dbm, icp1db_dbm, oip3_dbm, tone_dbm, im3_dbc, per-level outputs |
| neut_pair_drv, neut_pair_pa | neut of one pair alone, gates servoed to its tt side current (analog configurations) | drv_residual_pct or pa_residual_pct, with Cgd and Cn |
| steps | .sp at 2.4 GHz at the codes 000, 001, 011 and 111 | gain and s11 at each code, step1_db, step2_db, step3_db, range_db, s11_worst_db |
| enable | .ac at 2.4 GHz with pa_en high, then a 670 ns transient: vdd ramped from 0 V with pa_en low, -25 dBm from 300 ns, pa_en through a standard-cell buffer at 350 ns, all cells in | off_ua, ton_ns, gain_db, gain_ac_db, settled_db |
| ramp | 641 ns transient with biapa_ctrl in ngspice through d_cosim and Icarus, its outputs through sky130_fd_sc_hd__buf_2 cells, a 32 MHz clock through a buffer, -25 dBm on, each setting requested in turn (section 9) | gain at each setting, step1_db to step3_db, range_db, ton_ns |
| ctrl | Command bench at tt: the steps deck with one more point powered down and the enable deck on the transistors, then the controller's Icarus benches around the model, on the RTL and on its Yosys gates (section 9) | failures, reset_unknowns |
| flow | Command bench: flow/flow.tcl, the stock OpenROAD flow of biapa_ctrl on sky130hd (section 9) | violations, setup and hold slack at both corners, refused by signoff |
| bias | The bias generator alone with chip_iref, the centre-tap decoupling and one side of each pair on its taps, transient past pa_en rising (signoff/biapa_bias.toml) | side_error_pct, side currents with drains at the tap voltage and at vdd |
| atten | The attenuator alone between 50 ohm ports, .sp at the four codes and transients at -27 and +3 dBm (signoff/biapa_atten.toml, and records/biapa_atten.toml outside CI) | step_error_db, loss_db, step1_db to step3_db, range_db, s11_db, drive_000_db, drive_111_db |
| twotone | Recorded run outside CI: two tones at 2.39 and 2.41 GHz, 30 ns to settle and 100 ns measured (records/biapa_twotone.toml) | tone_in_dbm, tone_dbm, im3_dbc, oip3_dbm |
| rugged | Recorded run outside CI: the input compression point found at 50 ohm, then transients at it and 4 dB above into 50 ohm and a 3:1 load at eight phases, the drive gated off after 60 cycles and 20 ns observed (records/biapa_rugged.toml, section 10) | icp_dbm, and at each drive pload_min_dbm, pload_spread_db, spur_rfout_dbc, spur_cm_dbc, vds_v, vdg_v, ringdown_ns, tail_dbc |

In the section 2 run, where the four drawn cells' configurations and the flow ran beside it on the machine's eight cores, the longest single runs took 170 s (ramp at tt), 162 s (model at ff_hot), 142 s (pcomp at tt), 121 s (idle at ss_hot and enable at ff_cold), 118 s (ctrl) and 60 s (flow), each under the 4-minute budget of one bench at one corner, from the times of their run folders. That `.ci/run`, on a clean clone of commit 078467b with an empty HOME, took 29 min 34 s. The faults take about half of it, because each fault reruns its row at every corner on one core, and the two faults on the model row rerun the model bench five times.

The crossings run every bench once more at four corners outside the specification's set (`make crossings`, section 7). `make results` prints the table of section 2 from the spec/values.csv and spec/table.md of the last `signoff run signoff/biapa.toml`. Both targets write through tcl/quote_table.tcl, which quotes signoff's figures and statuses and judges nothing itself. The measurement procs (Fourier over whole cycles, OCP1dB interpolation, PAE, Edwards-Sinsky mu, neutralization capacitances, ripple, least in-band gain, gain steps, envelopes, edges and settling time) are in tcl/rfmeas.tcl, the steps shared by the command benches in tcl/bench.tcl, the model's curve fit in tcl/amfit.tcl, the two-tone intercept in tcl/twotone.tcl, the Touchstone writer in tcl/touchstone.tcl, and the loaded-transformer equation with the netlist reader in tcl/xfmr.tcl. Each has tcltests in tests/, and tests/model.test runs the SystemVerilog model in Icarus against the Tcl curves.

The planted faults are patches in tests/faults/ that signoff applies to a copy of the project, each as a [[fault]] of signoff/biapa.toml. They are listed in the following table with the result of the section 2 run.

| Fault | Slip | Row | Result |
|---|---|---|---|
| uncrossed_neutralization | One drawn Cn of the power pair wired to its own side's gate (layout patch) | neut_pa | caught |
| undamped_centre_tap | The power pair's centre tap decoupled by a bare MIM capacitor, its damping resistor left out | quiet | caught |
| swapped_output_balun | T3's windings exchanged | model_ocp1db | not caught, listed in signoff/pending |
| exchanged_return_resistor | T3's return resistor drawn with W and L exchanged, about 800 ohm in place of 2.9 ohm | model_ocp1db | caught |
| swapped_output_balun_gain | The same patch | gain | caught |
| ramp_skips_steps | The controller loads the requested code at once instead of one cell a clock | ctrl_bench | caught |
| ramp_skips_steps_chain | The same patch, in the ramp bench with the transistor chain | ramp_step | caught |
| slow_tap_feed | The power pair's tap feed resistor drawn 100 times too long in the bias generator's schematic | turn_on_settled | not caught, listed in signoff/pending |
| oversized_tap_capacitor | The power pair's tap decoupling capacitor drawn at 300 um a side in place of 30 um | turn_on_settled | caught |
| bias_missing_unit | One M5 unit of the bias generator left unconnected in the layout (signoff/biapa_bias.toml) | bias_side | caught |
| open_tap_pulldowns | The drains of both tap pull-downs M12 and M13 left open in the bias generator's layout (signoff/biapa_bias.toml) | bias_off | caught |
| slow_tap_feed_lvs | The patch of slow_tap_feed (signoff/biapa_bias.toml) | lvs | caught |

The exchanged windings load the power drains with about 15 ohm in place of about 170 ohm, so the chain loses gain but compresses later, and the model's OCP1dB rises to 13.05 dBm at tt instead of falling (doc/failures.rst, note 14). LVS of biapa_pa_pair also fails under the layout patch (section 3). slow_tap_feed was caught by turn_on_settled while the bias generator was simulated from its schematic (52.8 dB and a turn-on of 319 ns at tt on a patched copy of commit 266143f). The chain now simulates the drawn bias generator, which the patch leaves as it is, so the entry is a listed miss, and the same patch fails LVS of biapa_bias. Under oversized_tap_capacitor the power pair has not turned on when the enable run ends, and on a patched copy of commit b08a273 `signoff sim signoff/biapa.toml enable --corner tt` read turn_on_settled 55.2 dB and turn_on 319 ns. Under exchanged_return_resistor about 800 ohm lie in series with the output winding, and on a patched copy of commit bded466 the model bench read a model OCP1dB of -12.3 dBm at tt.

## 7. Mismatch and crossings

The neut and idle benches were run once at tt with 30 mismatch samples on the extracted pairs (`signoff sim signoff/biapa.toml neut idle --corner tt --samples 30`, commit fb6d926). The worst residual was 3.06% for the driver pair and 1.89% for the power pair, the worst ripple after the kicks was 1.5e-7 mV, so no sample oscillated, and iq_ma ranged from 12.5 to 13.9 mA.

Every bench was also run at four crossings by `make crossings` on commit fd5d3e3, with every transistor block extracted as in section 2. The crossings are ss_cold, ff at 1.62 V and 85 C with low resistance and capacitance (ff_hot_lowvdd), ss at 1.62 V and 85 C with low resistance and capacitance (ss_lowcap), and ff at 1.98 V and -40 C with high resistance and capacitance (ff_highcap). The last three are corners of crossings/biapa_crossings.toml, which includes signoff/biapa.toml and lies outside CI. Each crossing is one `signoff sim crossings/biapa_crossings.toml sp pcomp neut idle model enable steps ramp --corner NAME`, so signoff judges every row there, including iq, function_tt and the 30 mismatch samples of s12. signoff gave every binding row as met at every crossing. The least OCP1dB was 9.02 dBm, the least model OCP1dB 8.95 dBm, the least gain and in-band gain 16.37 dB and the least PAE 19.4%, all at ss_lowcap, the worst residual 20.4% (driver, ff_hot_lowvdd) and the largest model error 0.094 dB (ff_highcap). The gain steps lay within 2.67 to 3.45 dB and the range within 8.38 dB (ss_lowcap) and 9.66 dB (ff_highcap), the turn-on within 69.2 to 99.2 ns, and the power-down current under 0.12 uA. The stretch row s11 was missed at ff_hot_lowvdd and ss_lowcap (-7.62 and -7.23 dB), oip3 was met at every crossing (at least 9.46 dB, ff_highcap, and after the bias change of section 5 at least 11.75 dB at ff_hot_lowvdd and 16.09 dB at ff_highcap from `signoff sim crossings/biapa_crossings.toml model --corner ff_hot_lowvdd,ff_highcap` on commit 69f9beb, where the other benches were not run again), and stress_vds and stress_vdg were missed at every crossing, with a peak Vds of 3.39 V and Vdg of 3.15 V at ff_highcap. doc/crossings.rst is generated by `make crossings` from signoff's own tables and holds every figure, status and command line. The first run of the crossings gave no compression figures at ff_highcap, and the pcomp ladder was mended (doc/failures.rst, note 11). The previous run, on commit 0bc778c with the bias generator and the attenuator as schematics with estimated wire loads, gave a least OCP1dB of 9.71 dBm and a least gain of 15.46 dB at ss_lowcap, so the drawn cells cost about 0.7 dB of OCP1dB at that crossing and added about 0.9 dB of gain. The first try of this run on commit b2f2365 gave no ramp figures at ff_highcap, because `make crossings` did not build the controller's cosimulation, and the target now builds it.

## 8. Real-number model

model/biapa_model.sv is a SystemVerilog real-number model of the chain at one corner, written on the complex envelope at 2.4 GHz. Its input is the available input wave at rfin, a (peak volts into 50 ohm, so that the available power is |a|^2/100 ohm), and its output is b, the envelope of v(rfout) across the 50 ohm load. For an input of available power P (dBm) the model gives

    b = 10^(G(P)/20) exp(j Phi(P)) a

where G is the transducer gain in dB and Phi the phase shift. G and Phi are piecewise cubic Hermite curves through the fitted points, so they pass through every point with a continuous slope. Each interior slope is the weighted harmonic mean of the two neighbouring secants, or zero where they differ in sign, so the curves never overshoot the points. Below the lowest point the gain and phase of that point hold, and above the highest point both follow the last secant in dB, with the first slope zero and the last equal to that secant so that the slope stays continuous there too. The ports are listed in the following table.

| Port | Direction | Description |
|---|---|---|
| in_re, in_im | input, real | Available input wave at rfin, peak volts |
| out_re, out_im | output, real | Envelope of v(rfout), peak volts |
| pa_en | input, logic | Enable of the chain |
| att[2:0] | input, logic | Attenuator cells switched in |
| TABLE | parameter | Path of the corner's AM-AM and AM-PM table |
| SETTINGS | parameter | Path of the corner's settings table, or empty for full gain at every code with no turn-on |

The table is read when the model starts. It holds comment lines starting with #, the number of rows, then one row a line of pin_dbm, gain_db, phase_deg, gain_slope and phase_slope by rising pin_dbm. The model stops with an error on a missing file, a short or garbled row, or a pin that does not rise.

The settings table holds one `off` line with the chain's gain and phase with pa_en low, four `setting` lines with the small-signal gain and phase of the codes 0, 1, 3 and 7 relative to code 0, and `turnon` lines of time after pa_en rises (ns) and gain relative to the settled gain at code 7, the last at 0 dB. With pa_en high the input is first multiplied by the complex gain of each cell that is in (cell 0 is setting 1 over setting 0, cell 1 setting 3 over setting 1, cell 2 setting 7 over setting 3), then the curves apply, then the turn-on gain interpolated linearly in time since pa_en last rose. With pa_en low the output is the input times the off gain. The ctrl bench writes the table at tt from the transistor chain (section 9), and the model stops with an error on a missing line, a garbled number or turn-on times that do not rise.

The AM-AM table of each corner is written by the model bench (benches/model.tcl, the command bench `model` of signoff/biapa.toml), which simulates the chain through signoff's header and netlist of that corner, so the pairs are extracted as in every other bench. It runs pcomp's own deck with its adaptive ladder for the transistor OCP1dB, then eight fit levels, one 1 dB above the -25 dBm reference and one half a ladder step above each of the seven other levels, so that the highest lies past that corner's knee. Each fit level settles 20 cycles and is measured over 30. The gain and phase are those of the rfout fundamental against half the open-circuit source, and amfit::fit (tcl/amfit.tcl) computes the slopes. No fit level may lie within 0.05 dB of a ladder level. The model then runs in Icarus at the ladder's eight levels, and the same rfmeas::compression that pcomp uses gives model.ocp1db_dbm, with model.error_db the absolute difference from the transistors. Two equal tones each 10 dB below the model's own input compression point drive it over 256 samples of one beat period, and the third-order products at three times the tone offset give OIP3 = P_tone + (P_tone - P_IM3)/2, from the weaker tone and the stronger product. model.oip3_margin_db is OIP3 less the model's OCP1dB. The bench takes about 95 s at one corner.

The model's figures after the bias change of section 5 are listed in the following table, from `signoff sim signoff/biapa.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot` on commit 69f9beb, every transistor block extracted. The transistor OCP1dB is that of the bench's own run of pcomp's ladder, and OIP3 comes from the bench's log.

| Corner | Transistor OCP1dB (dBm) | Model OCP1dB (dBm) | Error (dB) | OIP3 (dBm) | OIP3 less OCP1dB (dB) |
|---|---|---|---|---|---|
| tt | 11.68 | 11.65 | 0.030 | 28.72 | 17.07 |
| ss_cold | 11.22 | 11.23 | 0.010 | 21.23 | 10.01 |
| ss_hot | 10.71 | 10.72 | 0.008 | 23.15 | 12.43 |
| ff_cold | 11.93 | 11.94 | 0.009 | 21.87 | 9.93 |
| ff_hot | 12.05 | 12.00 | 0.049 | 23.82 | 11.82 |

The model meets both model rows and the stretch row oip3 at every corner, and its error is within the 0.3 dB aim. In the section 2 run, with the power pair at 1.5 mA a side, the chain compressed softly from small signals at ff_cold, the model's error there was 0.42 dB and OIP3 lay only 7.69 dB above OCP1dB at ff_cold and 8.95 dB at ff_hot. The two-tone intercept at the fast corners is set by two nonlinearities of the power stage (doc/failures.rst, note 30). The power pair's own transconductance compressed from the lowest level when it idled well above threshold, and the power gates' capacitance changes with drive, which the interstage, tuned above 2.4 GHz and highest at the low-capacitance corners, turns into a gain that falls by about 0.5 dB between -25 and -12 dBm at the driver drains. With the power pair at 1.14 mA a side its stage is flat to within 0.05 dB up to -12 dBm at ff_cold, and the interstage term is what remains.

The model is memoryless. A transistor two-tone run at tt compares its OIP3 with the chain's own (section 11).

## 9. Gain step, enable and controller

### 9.1 Gain step

biapa_atten sets the gain in three steps of 3 dB ahead of T1, so that each step is a ratio of like resistors and does not depend on the tanks. Each of its three cells is a pi of res_generic_po units (2 um by 3.8 um, about 92 ohm at tt), built as separate instances in series and parallel. Cells 1 and 2 have series arms of five units in parallel and shunt arms of two units in series, and each shunt arm is switched to vss by a 25 um nfet_01v8. A 120 um nfet_01v8 bypasses each series arm while its cell is out. A 280 um nfet_01v8 from the attenuator's input to its output is on only at full gain, so the three bypass switches are not the only path there. Cell 0 is built from nine units in parallel and three in series to keep its step at 3 dB against that thru path. Every switch gate is fed from its cell's own inverter through about 28 kohm of res_high_po, so the gates follow the signal and the off switches stay off at large drive. rfin sits at 0 V through T1, so the switches are fully on at vdd and off at 0 V.

att[k] high switches cell k in. The codes and the gain of the chain at each code from the steps bench of the section 2 run (.sp at 2.4 GHz) are listed in the following table. The chain's input match is the stretch row s11 at full gain and reads better at the lower settings.

| Corner | 0 dB (000) | -3 dB (001) | -6 dB (011) | -9 dB (111) | Step 1 | Step 2 | Step 3 | Range | Worst S11 |
|---|---|---|---|---|---|---|---|---|---|
| tt | 19.56 | 16.56 | 13.55 | 10.51 | 3.00 | 3.02 | 3.03 | 9.04 | -9.12 |
| ss_cold | 19.12 | 16.08 | 12.95 | 9.77 | 3.04 | 3.13 | 3.17 | 9.34 | -11.09 |
| ss_hot | 16.06 | 12.78 | 9.81 | 6.80 | 3.28 | 2.98 | 3.01 | 9.26 | -11.29 |
| ff_cold | 24.44 | 21.80 | 18.62 | 15.42 | 2.64 | 3.18 | 3.20 | 9.02 | -7.22 |
| ff_hot | 19.55 | 16.61 | 13.77 | 10.94 | 2.95 | 2.84 | 2.83 | 8.62 | -7.54 |

Gains, steps and S11 are in dB. Every step lies within 3 +- 0.75 dB and the range within 9 +- 1 dB. Step 1 spreads most over the corners (2.64 to 3.28 dB), because it trades the thru switch for two bypass switches, whose on-resistance follows the transistors and not the poly. The attenuator alone between 50 ohm ports is judged by its own configuration (section 3), and its steps at the crossings of section 7 (doc/atten_record.rst) are recorded outside CI. The attenuator's loss changes by at most 0.026 dB at +3 dBm available, at every corner and crossing.

### 9.2 Enable

pa_en low powers the chain down. In biapa_bias a pfet then holds the gate of the pfet mirrors at vdd, an nfet holds the reference diode at vss, and one nfet on each of vb_drv and vb_pa pulls both centre taps to vss, driven by a local inverter. The pfets of that inverter and of the mirror-gate switch, and those of the attenuator's inverters, are pfet_01v8_hvt, so that logic below vdd neither leaks nor steals mirror current (doc/failures.rst, note 19). The reference current comes from the chip, which must switch it off with pa_en and must bring it to 50 uA within 10 ns after pa_en rises, and every bench models that source as chip_iref (section 6), which starts within about 7 ns. The enable bench counts every vdd current with pa_en low, then times the turn-on after pa_en rises at the -9 dB setting against the small-signal gain of the same deck with pa_en high, so that a chain that never turns on cannot pass. Its figures in the section 2 run are listed in the following table.

| Corner | Supply current with pa_en low, logic at vdd (nA) | Logic at 1.62 V (nA) | Logic at 1.98 V (nA) | Turn-on (ns) | Gain at -9 dB after turn-on (dB) | Small-signal gain at -9 dB (dB) |
|---|---|---|---|---|---|---|
| tt | 0.91 | 0.91 | 0.92 | 81.7 | 10.51 | 10.51 |
| ss_cold | 0.205 | 0.205 | 0.205 | 99.2 | 9.73 | 9.77 |
| ss_hot | 4.92 | 4.92 | 4.92 | 100.8 | 6.77 | 6.80 |
| ff_cold | 0.275 | 0.273 | 0.275 | 67.5 | 15.39 | 15.42 |
| ff_hot | 131 | 131 | 131 | 68.3 | 10.97 | 10.94 |

The rows bound the power-down current to 1 uA at tt and 20 uA at every corner, and the turn-on to 200 ns at every corner. The pfet mirror's units are pfet_01v8_lvt (section 3), and their leakage sets most of the 131 nA at ff_hot. The turn-on begins with about 20 ns in which the reference and the mirrors start and no output appears, and then follows the centre taps, which settle through their 4.5 kohm feed resistors and 1.8 pF capacitors while the power pair's gain near threshold follows its gate bias closely. The project row turn_on_wait also bounds the turn-on to 125 ns, the controller's bias wait (doc/failures.rst, note 18).

### 9.3 Controller

biapa_ctrl (rtl/biapa_ctrl.sv) is synthesisable SystemVerilog clocked at 32 MHz from the radio's reference. Its ports are listed in the following table.

| Port | Direction | Description |
|---|---|---|
| clk | input | 32 MHz clock |
| rst_n | input | Reset, active low, asserted asynchronously and released synchronously through two flip-flops |
| en | input | Transmit request, synchronous to clk |
| gain[1:0] | input | Requested setting: 3 is 0 dB, 2 is -3 dB, 1 is -6 dB, 0 is -9 dB |
| pa_en | output | Enable of the chain |
| att[2:0] | output | Cells switched in, thermometer code: 000, 001, 011 and 111 for gain 3 to 0 |

Under reset pa_en is low and all three cells are in. When en rises, pa_en rises at the next clock edge, the bias settles for four clocks (125 ns) with every cell in, and then one cell is switched out a clock until the requested setting is reached. A change of gain while en is high moves one cell a clock. When en falls, the cells are switched in one a clock and pa_en falls one clock after the last. en rising again while the cells are being switched in finds pa_en still high, so the ramp turns round at the next edge with no second wait. Every output comes straight from a flip-flop. Each step of the output envelope is therefore about 3 dB, which limits spectral splatter at turn-on. The turn-off is abrupt by design: after the ramp down has taken 9 dB off in 3 dB steps, pa_en falls and the output drops to the off gain within a few nanoseconds.

The controller is judged by two locked rows from the ctrl command bench (benches/ctrl.tcl), which first simulates the transistor chain at tt through signoff's header and netlist: the steps deck with one more point with pa_en low, and the enable deck. From them it writes the model's settings table, with an AM-AM table flat at the small-signal gain, because the benches drive the model at -30 dBm. It then runs rtl/biapa_ctrl_tb.sv, which clocks biapa_ctrl around biapa_model and checks every output after every clock edge against a reference of the sequence written in the bench, the output power step from clock to clock (at most 3.75 dB once the turn-on has settled), the settled gain at each setting (within 0.1 dB of the table) and the powered-down output. The sequences are reset, en rising at each setting, gain changes of one and of three settings both ways, en falling, en rising again during the switch-in, and 400 clocks of random requests from a fixed seed. rtl/biapa_ctrl_reset_tb.sv drives en and gain unknown and random during reset, asserts rst_n between clock edges, and tests pa_en and each bit of att on its own for an unknown value during reset, at its release and after it. Both benches run on the RTL and on the gates that Yosys makes of it, because Icarus takes an unknown condition as false and hides most unknowns in the RTL. In the section 2 run the bench gave 0 failures and the reset test 0 unknowns, and the planted fault ramp_skips_steps, which loads the requested code at once, is caught by ctrl_bench.

flow/flow.tcl takes biapa_ctrl through the kit's stock OpenROAD flow on sky130hd (flow/config.mk, a 50 um by 50 um die, flow/biapa_ctrl.sdc at 32 MHz) and reads the routed database once for each library corner, with parasitics from the kit's OpenRCX rules and a 5% derate (early 0.95, late 1.05). It exits non-zero when the flow fails, a figure cannot be read, a violation is found or a slack is negative. The flow bench of the section 2 run printed the figures in the following table, and the cell counts are those of its synthesised and routed netlists, which signoff refuses because the flow reads no netlist of the chain (section 2), and CI prints them again through `make flow`.

| Figure | Value |
|---|---|
| Router violations | 0 |
| Setup slack, slow corner (ss, 100 C, 1.60 V) | 18.30 ns |
| Hold slack, slow corner | 0.803 ns |
| Setup slack, fast corner (ff, -40 C, 1.95 V) | 20.15 ns |
| Hold slack, fast corner | 0.094 ns |
| Cells after synthesis | 53 (8 flip-flops), 511.7 um^2 |
| Cells in the routed netlist | 66, with 4 clock buffers and 11 delay buffers for hold |

The flow took 98 s in that run. The hold slack at the fast corner is the smallest margin, and the delay buffers that the flow inserted are what hold it positive.

The ramp bench (benches/ramp.sp) runs the whole circuit with its logic in ngspice at every corner. biapa_ctrl runs in Icarus through d_cosim (benches/ramp_cosim.sv gives it one input and one output vector), the 32 MHz clock passes through a sky130_fd_sc_hd__buf_2, and pa_en and att[2:0] reach the bias generator and the attenuator through four sky130_fd_sc_hd__buf_2 cells, simulated from the kit's layout as extracted, on a logic supply at vdd. With -25 dBm available at rfin, en rises at 109 ns with -6 dB requested, so the chain turns on at -9 dB and the first cell goes out when the bias wait ends, four clocks after pa_en. -3 and 0 dB are requested at 328 and 422 ns, and -9 dB at 516 ns, which the controller reaches one cell a clock, and each setting is held at least two clocks after the ramp reaches it. The gain of each setting is taken over the 24 cycles before the next request or the end of the run, the turn-on from pa_en to the first cell out against the -9 dB gain at the end, and the clock-to-clock change over the 24 cycles before each rising clock edge from the end of the wait. The ramp rows bound the turn-on to 200 ns, the full-gain transient gain to 12 dB, the range to 9 +- 1 dB and each clock's change to 3.75 dB. The figures of the section 2 run are listed in the following table.

| Corner | Wait (ns) | Turn-on (ns) | -6 dB | -3 dB | 0 dB | -9 dB | Range (dB) | Largest step (dB) |
|---|---|---|---|---|---|---|---|---|
| tt | 125.0 | 81.7 | 13.53 | 16.54 | 19.51 | 10.51 | 9.00 | 3.05 |
| ss_cold | 125.0 | 97.5 | 12.89 | 16.01 | 19.02 | 9.74 | 9.28 | 3.27 |
| ss_hot | 125.0 | 99.2 | 9.77 | 12.74 | 16.00 | 6.77 | 9.24 | 3.26 |
| ff_cold | 125.0 | 66.7 | 18.54 | 21.62 | 24.15 | 15.39 | 8.75 | 3.15 |
| ff_hot | 125.0 | 68.3 | 13.79 | 16.63 | 19.57 | 10.97 | 8.61 | 2.94 |

The gains are transient gains in dB, the wait is from pa_en to the first cell out at the buffers' outputs, and the largest step is the largest change of the gain from one clock to the next. Every step of the ramp down from 0 to -9 dB is one cell, so the planted fault ramp_skips_steps, which switches all three cells in on one edge, reads 8.89 dB there at tt (section 6). Its run at tt is plotted below (`make plots`): pa_en and the attenuator code from the controller, and the output power in windows of two cycles.

![Ramp bench at tt: pa_en, att[2:0] and the output power](doc/ramp.png)

## 10. Load mismatch

An antenna seldom presents 50 ohm, so the chain was driven into a 3:1 VSWR load (a reflection of 0.5) at eight phases, 0 to 315 degrees in steps of 45, and into 50 ohm, at tt and at ff_cold, the corner of the highest gain and the lowest OCP1dB. benches/rugged.sp first finds that corner's input compression point into 50 ohm (ICP, the available input power at which the gain has fallen 1 dB below its value at -25 dBm), then drives the chain at ICP and at ICP + 4 dB. The load is a lossless 50 ohm line ahead of 150 ohm (or of 50 ohm), whose delay sets the phase at 2.4 GHz. Each run settles 30 cycles, is measured over 30 and gates the source off at a zero crossing, then follows the ring-down for 20 ns. tcl/post_rugged.tcl prints each load's figures and the worst over the loads. The ring-down is the time from drive-off until the one-cycle peak-to-peak swing of rfout and of both power drains stays below 1% of its driven swing, and the tail is the largest swing from 17.9 to 20 ns after drive-off against the driven swing, so an oscillation that outlives the drive reads the full span and a tail near 0 dBc.

The figures below come from `make ruggedness-record` (`signoff sim records/biapa_rugged.toml rugged --corner tt,ff_cold`, commit 078467b, with every transistor block extracted as in section 2), as signoff's spec/values.csv and table.md give them through tcl/quote_table.tcl. Every row is a stretch row of records/biapa_rugged.toml and gates nothing. ICP was -7.69 dBm at tt and -13.68 dBm at ff_cold.

| Row | Limit | tt | ff_cold | Worst | Where | Status |
|---|---|---|---|---|---|---|
| rugged_icp_pload_min (dBm) | at least 5 | 8.163 | 6.202 | 6.2021 | ff_cold | met (stretch) |
| rugged_icp_plus4_pload_min (dBm) | at least 5 | 9.429 | 9.591 | 9.4292 | tt | met (stretch) |
| rugged_icp_pload_spread (dB) | at most 3 | 2.703 | 4.089 | 4.0885 | ff_cold | missed (stretch) |
| rugged_icp_plus4_pload_spread (dB) | at most 3 | 3.406 | 3.017 | 3.4062 | tt | missed (stretch) |
| rugged_icp_spur_rfout (dBc) | at most -30 | -61.82 | -60.41 | -60.407 | ff_cold | met (stretch) |
| rugged_icp_plus4_spur_rfout (dBc) | at most -30 | -62.18 | -59.87 | -59.871 | ff_cold | met (stretch) |
| rugged_icp_spur_cm (dBc) | at most -30 | -67.89 | -68.93 | -67.887 | tt | met (stretch) |
| rugged_icp_plus4_spur_cm (dBc) | at most -30 | -62.9 | -64.04 | -62.901 | tt | met (stretch) |
| rugged_icp_vds (V) | at most 1.95 | 3.627 | 3.711 | 3.711 | ff_cold | missed (stretch) |
| rugged_icp_plus4_vds (V) | at most 1.95 | 3.906 | 4.072 | 4.0718 | ff_cold | missed (stretch) |
| rugged_icp_vdg (V) | at most 1.95 | 3.452 | 3.35 | 3.4524 | tt | missed (stretch) |
| rugged_icp_plus4_vdg (V) | at most 1.95 | 4.089 | 3.928 | 4.0894 | tt | missed (stretch) |
| rugged_icp_ringdown (ns) | at most 5 | 7.083 | 7.5 | 7.5 | ff_cold | missed (stretch) |
| rugged_icp_plus4_ringdown (ns) | at most 5 | 7.5 | 7.5 | 7.5 | tt | missed (stretch) |
| rugged_icp_tail (dBc) | at most -60 | -107.1 | -104.5 | -104.55 | ff_cold | met (stretch) |
| rugged_icp_plus4_tail (dBc) | at most -60 | -105.5 | -103 | -103.03 | ff_cold | met (stretch) |

The power into the load is the least over the eight phases and the spread is the most less the least. Every spur and tail figure is the worst over the eight phases and 50 ohm. The per-load figures are in doc/rugged_record.rst.

The chain stays stable into every load. No non-harmonic component rose above -59.8 dBc at rfout or -62.9 dBc at the power pair's common-mode drains, and 18 to 20 ns after drive-off every swing lay below -103 dBc. The ring-down is longest at 0 degrees, where the chain sees 150 ohm, because the high load raises the output tank's loaded Q. It takes 7.1 to 7.5 ns against 3.8 to 4.6 ns into 50 ohm, and the 5 ns rows are missed there (doc/failures.rst, note 23). The power into the load is at least 6.20 dBm at ICP and 9.43 dBm at ICP + 4 dB at every phase, and it spreads by 2.7 to 4.1 dB over the phases, so the 3 dB spread rows are missed.

The chain is specified for an available input of at most ICP + 4 dB at the full-gain setting, which is -9.7 dBm at ff_cold and -3.7 dBm at tt, and for a load mismatch of at most 3:1 VSWR at any phase. Within those bounds its figures are those of the table. The stress is what limits them. At ICP + 4 dB into the 3:1 load, the power pair's peak Vds reaches 4.07 V and its peak Vdg 4.09 V, and into 50 ohm at ICP they are already 3.05 and 2.90 V at tt, against the 0 to 1.95 V range in which the kit documents nfet_01v8 (SkyWater SKY130 PDK documentation, device details, 1.8V NMOS FET). The kit's documentation does not cover the device's lifetime at that stress, so no lifetime is stated for these conditions.

## 11. Recorded runs

The runs below are made outside CI on request, each as a make target that runs signoff on a configuration that signoff judges. Their documents give the commands, corners and commits.

OCP1dB and PAE were run at both edges of the 2.400 to 2.4835 GHz band by `make band-record` (`signoff sim signoff/biapa.toml pcomp --corner tt,ss_hot,ff_cold --at freq=2.4e9,2.4835e9`, commit db2eb78, pairs extracted). The pcomp bench takes its frequency from the deck parameter freq, 2.4 GHz by default. The figures are listed in the following table (doc/band_record.rst).

| Corner | Frequency (GHz) | OCP1dB (dBm) | PAE (%) | Gain at -25 dBm (dB) |
|---|---|---|---|---|
| tt | 2.400 | 11.11 | 24.47 | 19.60 |
| tt | 2.4835 | 11.59 | 26.89 | 18.96 |
| ss_hot | 2.400 | 10.45 | 26.10 | 15.66 |
| ss_hot | 2.4835 | 10.64 | 26.25 | 13.57 |
| ff_cold | 2.400 | 10.08 | 16.45 | 24.26 |
| ff_cold | 2.4835 | 11.28 | 20.80 | 24.64 |

Every row held at both edges, and OCP1dB rose toward the upper edge at every corner run.

A magnetic coupling k between T3's secondary and T1's primary was added to a copy of the sp bench by `make coupling-record` (tests/cases/coupled_baluns.patch, `signoff sim signoff/biapa.toml sp --corner ff_cold --at kpar=...`, commit dd853dc). Both signs were run, and the worst sign of each coupling is listed in the following table (doc/coupling_record.rst).

| k | S12, worst sample (dB) | Least mu | Rows |
|---|---|---|---|
| 0 | -81.92 | 1.205 | met |
| 0.005 | -48.67 | 1.142 | met |
| 0.01 | -42.64 | 1.011 | met |
| 0.02 | -36.68 | 0.811 | mu missed |

Any coupling of 0.005 or more sets the isolation in place of the pairs, so only about 49, 43 and 37 dB of the simulated 82 dB survive couplings of 0.005, 0.01 and 0.02. The s12 limit still holds at 0.02, but stability does not, so the transformers must be drawn with this coupling under 0.01 (doc/failures.rst, note 13).

The model's OIP3 was compared with a transistor two-tone transient at tt and ff_cold by `make twotone-record` (commit d79ddc9, doc/twotone_record.rst). Tones at 2.39 and 2.41 GHz, each 10 dB below the model's input compression point, gave a transistor OIP3 of 26.65 dBm at tt and 21.39 dBm at ff_cold, against 28.72 and 21.87 dBm from the model at the same drive. The chain's own OIP3 lies 14.98 dB above its OCP1dB at tt and 9.47 dB at ff_cold, and the memoryless model is optimistic by 2.1 dB of OIP3 at tt and 0.5 dB at ff_cold.

The attenuator alone between 50 ohm ports was run at the five corners and at the crossings ss_lowcap and ff_highcap by `make atten-record` (records/biapa_atten.toml, circuits of commit 266143f with the attenuator from its schematic and estimated wire loads, doc/atten_record.rst). Its loss at full gain is 0.71 to 1.18 dB, its worst S11 at full gain -9.2 to -11.0 dB, and its loss changes by at most 0.026 dB from -27 to +3 dBm available at every setting, so it adds no compression of its own ahead of the chain's. The drawn attenuator alone, as its own configuration runs it (`signoff run signoff/biapa_atten.toml`, commit 6bb354a, extracted), loses 1.03, 1.14 and 0.90 dB at full gain at tt, ss_cold and ff_hot, with a full-gain S11 of -8.31, -7.82 and -8.98 dB, and its loss changes by at most 0.022 dB at +3 dBm.

`make touchstone` writes build/touchstone/biapa_CORNER.s2p for tt, ss_cold, ss_hot, ff_cold and ff_hot. They are Touchstone version 1 files (`# GHZ S RI R 50`, 0.1 to 10 GHz at 40 points a decade) converted by tcl/touchstone.tcl from the sweep of `signoff sim signoff/biapa.toml sp --corner CORNER --samples 0`, and a comment line in each names the corner, the commit and the command. The files are not committed.

## 12. Open items

The five flow rows of the controller stand in signoff/pending with a reason starting 'tool:', because signoff refuses the figures of a command bench that reads no netlist of the chain, and the flow script's own check stands in for them (section 9). The planted fault swapped_output_balun is a listed miss, and exchanged_return_resistor is the circuit fault that the model's OCP1dB row catches (section 6, doc/failures.rst, note 14). Three stretch rows of signoff/biapa.toml are missed and stand there too, and the stretch row oip3, missed in the section 2 run, was met at every corner after the bias change (section 8). S11 is -9.12 dB at tt and -7.22 dB at ff_cold against -10 dB, because the attenuator's thru switch, which holds the in-band gain at ss_hot, also takes away the loss that had improved the match, and the drawn attenuator adds 15 to 23 fF on each of its RF nets (doc/failures.rst, notes 8, 16 and 21). The power pair's peak Vds and Vdg at OCP1dB exceed the kit's documented 1.95 V at every corner (section 2), and more under a load mismatch, where the stretch rows of the load mismatch record are missed as section 10 lists. The transformers, the matching capacitors and the decoupling are not drawn, so the wiring between the drawn cells and the transformers is not in the simulations, and the coupling between the baluns must be kept under 0.01 once they are drawn (section 11). The model's gain steps are small-signal, so its output at the lower settings does not show the attenuator's own distortion, which doc/atten_record.rst bounds to 0.026 dB at +3 dBm.

The design review of the plan is kept in doc/design_review.rst, and each design failure met so far is described in doc/failures.rst.
