# biapa: 2.4 GHz neutralized transmit driver on SKY130

biapa is a 2.4 GHz transmit driver for a SKY130 radio chip. It takes a single-ended 50 ohm input and drives 50 ohm at an output 1 dB compression point of at least 8 dBm. Two pseudo-differential common-source nfet_01v8 stages are coupled by three lumped transformers. Each stage is neutralized by two cross-coupled cap_mim_m3_1 capacitors (Cn), each from one drain to the opposite gate and sized against the pair's own Cgd, so that the gate-drain feedback no longer sets reverse isolation and stability. A replica-mirror bias generator sets both stages' currents from a 50 uA reference and reaches the gates through the transformers' centre taps.

Both neutralized pairs are drawn in Magic and pass DRC and LVS, and every row of the specification is judged with their capacitance-only extraction. The transformers, matching networks and bias generator are still schematics, and the real-number model is not built yet (section 8).

## 1. Block diagram

The signal path is shown below.

```
         T1 (k 0.75)          driver pair         T2 (k 0.86)          power pair          T3 (k 0.81)
rfin --> single-ended --> gp/gn -> Md+ Md- -> dp/dn -> diff -> diff -> gp/gn -> Mp+ Mp- -> dp/dn -> diff --> rfout
50 ohm   tap = vb_drv            Cn crossed          tap = vdd / vb_pa         Cn crossed          tap = vdd    50 ohm
                ^                                                  ^
                +-------------- biapa_bias (replica mirrors, iref) +
```

The blocks are listed in the following table.

| Block | File | Content |
|---|---|---|
| biapa | spice/biapa.spice | Top level, damped centre-tap and supply decoupling |
| biapa_balun_in | spice/biapa_balun_in.spice | T1, lp 5 nH, ls 8 nH, MIM matching capacitors |
| biapa_drv_pair | xschem/biapa_drv_pair.sch, layout/biapa_pairs.tcl | 2 x nfet_01v8 48 um / 0.15 um, Cn 11.6 fF crossed |
| biapa_interstage | spice/biapa_interstage.spice | T2, lp 5.7 nH, ls 12 nH, MIM tuning, poly damping resistor across the driver drains |
| biapa_pa_pair | xschem/biapa_pa_pair.sch, layout/biapa_pairs.tcl | 2 x nfet_01v8 160 um / 0.18 um, Cn 40.5 fF crossed |
| biapa_balun_out | spice/biapa_balun_out.spice | T3, lp 5 nH, ls 1.5 nH, 200 ohm differential at the drains, 2.9 ohm poly in the secondary return for low-frequency stability |
| biapa_xfmr | spice/biapa_xfmr.spice | Lumped centre-tapped transformer, winding Q of 10 at 2.4 GHz |
| biapa_bias | xschem/biapa_bias.sch | Reference mirror, pfet mirrors, replica diodes, poly feed resistors |

The pins of the IP are listed in the following table.

| Pin | Direction | Description |
|---|---|---|
| rfin | input | 2.4 GHz input, 50 ohm, DC path to vss through T1 |
| rfout | output | 2.4 GHz output into 50 ohm, DC path to vss through T3 |
| iref | input | 50 uA reference current sunk by the block |
| vdd | supply | 1.62 to 1.98 V |
| vss | ground | |

## 2. Results

Every figure below comes from `signoff run signoff/biapa.toml` on commit bca601d, with both pairs extracted from their layouts (capacitance only) and the other cells simulated from their schematics with junction areas. The corners are those of the specification: tt (1.80 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 85 C), ff_cold (1.98 V, -40 C) and ff_hot (1.98 V, 85 C), with slow corners at high and fast corners at low resistance and capacitance. The table was printed by `make results` from that run. Each row gives its worst corner and its margin inside the limit, and the design aims above the limit are listed beside it (1 dB on OCP1dB, 2 dB on gain, 3 points on PAE, 10 dB on S12 and a least mu of 1.2). The aims gate nothing, and every one of them is held.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Worst | Margin | Aim | Source |
|---|---|---|---|---|---|---|---|---|---|---|
| gain (dB) | at least 12 | 19.26 | 17.43 | 14.73 | 24.52 | 19.87 | ss_hot | 2.727 | 2 | extracted |
| ocp1db (dBm) | at least 8 | 11.28 | 11.33 | 10.66 | 10.21 | 11.08 | ff_cold | 2.206 | 1 | extracted |
| pae (%) | at least 12 | 25.87 | 29.73 | 26.2 | 17.7 | 20.84 | ff_cold | 5.705 | 3 | extracted |
| s12 (dB) | at most -25 | -119.4 | -84.17 | -83.59 | -81.99 | -81.44 | ff_hot | 56.44 | 10 | extracted |
| mu | at least 1 | 1.23 | 1.243 | 1.262 | 1.205 | 1.219 | ff_cold | 0.2051 | 0.2 | extracted |
| iq (mA) | at most 30 | 13.29 |  |  |  |  | tt | 16.71 |  | extracted |
| neut_drv (%) | at most 30 | 2.702 | 18.64 | 18.81 | 20.63 | 20.41 | ff_cold | 9.366 |  | extracted |
| neut_pa (%) | at most 30 | 1.73 | 18.46 | 18.42 | 18.03 | 17.88 | ss_cold | 11.54 |  | extracted |
| function_tt (dB) | at least 12 | 19.34 |  |  |  |  | tt | 7.343 |  | extracted |
| function (dB) | at least 12 | 19.34 | 17.51 | 14.79 | 24.4 | 20.02 | ss_hot | 2.79 |  | extracted |
| quiet (mV) | at most 10 | 2.0e-07 | 5.1e-06 | 6.7e-06 | 4.0e-12 | 2.2e-11 | ss_hot | 10 |  | extracted |
| s11 (dB, stretch) | at most -10 | -9.074 | -11.11 | -11.11 | -7.583 | -7.559 | ff_hot | -2.441 |  | extracted |
| spur (dBc) | at most -30 | -53.03 | -53.05 | -57.29 | -55.06 | -51.6 | ff_hot | 21.6 |  | extracted |
| stress_vds (V, stretch) | at most 1.95 | 3.144 | 3.053 | 2.938 | 3.076 | 3.23 | ff_hot | -1.28 |  | extracted |
| stress_vdg (V, stretch) | at most 1.95 | 3 | 2.874 | 2.905 | 2.737 | 3.135 | ff_hot | -1.185 |  | extracted |

S12 is judged by signoff over 30 fixed-seed mismatch samples at tt, and its worst sample was -119.4 dB. Its other corners are read from the sp run at each corner. The rows iq and function_tt are bounded at tt only. The model rows model_ocp1db and model_error and the stretch row oip3 are not measured, because the real-number model is not built. The stretch rows s11, stress_vds and stress_vdg are missed and gate nothing (section 8).

The compression curves and the S-parameters of the same run are plotted below (`make plots`, which needs matplotlib from PyPI and reads the last sign-off run).

![Output power and gain against input power at 2.4 GHz, five corners](doc/compression.png)

![S21 and S11 from 0.1 to 10 GHz, five corners](doc/sparameters.png)

The power pair is stressed past the nfet_01v8 operating voltage at large drive. At OCP1dB the peak drain voltage is 2.94 to 3.23 V and the peak drain-gate voltage 2.74 to 3.14 V over the five corners (pcomp.vds_peak_v and vdg_peak_v, same run), and at the top compression level, at most 4 dB past the input compression point, they reach 3.47 and 3.52 V at ff_hot. The available input power should therefore stay at or below the top level of that run, which is -6 dBm at tt and -12 dBm at ff_cold. The project's stretch rows stress_vds and stress_vdg print both peaks against the 0 to 1.95 V range in which the kit documents nfet_01v8 (SkyWater SKY130 PDK documentation, device details, 1.8V NMOS FET), and both are missed at every corner.

## 3. Layout

Both pairs are drawn by layout/biapa_pairs.tcl, one Magic script that places the kit's nfet_01v8 and cap_mim_m3_1 generator cells and paints the wiring by hand. `make layout` writes the cells into build/layout/. Each pair is one row of units with their own tap rings, which overlap exactly so that together they form one p+ tap ring to vss around every unit. The units of the two sides alternate (A B A B), and a two-finger dummy unit with gate, source and drain on vss closes each end of the row. Every shape of the gp and dp side is painted again turned by 180 degrees about the centre, where it becomes the gn and dn side, so both Cn sit mirror-symmetric outside the row ends and both cross-coupling wires have the same length. The ports are labelled in the top cell, gp and gn on metal3, dp and dn on metal4 and vss on metal2.

The drawn pairs are listed in the following table, with the figures of `signoff run` on their own configurations (commit fb6d926).

| Cell | Row | Units | Size (um) | Wiring (fF) | Residual tt / ss_cold / ff_hot (%) |
|---|---|---|---|---|---|
| biapa_drv_pair | D A B A B A B D | 4 fingers of 4 um | 34.98 x 7.40 | 49.5 | 2.69 / 18.6 / 20.3 |
| biapa_pa_pair | D A B A B A B A B A B D | 8 fingers of 4 um | 70.60 x 7.40 | 145.0 | 1.73 / 18.5 / 17.9 |

signoff/biapa_drv_pair.toml and signoff/biapa_pa_pair.toml are analog configurations at tt, ss_cold and ff_hot. Both pass DRC in the kit's KLayout and Magic decks with no error, and LVS matches four devices and five ports. Their own row is the pair's neutralization residual, at most 30%, from benches/neut_pair_drv.sp and neut_pair_pa.sp, which hold the pair alone at the side current that biapa_bias sets at tt (4.3 and 1.9 mA) through an ideal servo. The drawn wiring adds about 1.8 fF of Cgd to the driver pair and 6.6 fF to the power pair (neut at tt, schematic pairs of commit 3bba244 against extracted pairs of commit fb6d926), so the power pair's Cn was enlarged from 4.25 to 4.35 um a side to stay about 2% under its extracted Cgd at tt.

The planted fault tests/faults/layout_uncrossed_cn.patch wires one drawn Cn of the power pair to its own side's gate. LVS of biapa_pa_pair fails under it, and in signoff/biapa.toml the same patch makes neut_pa read 95.8% at ff_cold.

![Both drawn pairs, driver pair above and power pair below](doc/biapa_pairs.png)

## 4. Use

`signoff` is a tool that the project needs: it supplies the kit models and corners to the testbenches and judges every figure against the limits in signoff/biapa.limits.toml. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending, which lists each unmet row and unbuilt part with its reason.

    make run      # compression table at tt
    make check    # Tcl tests, then signoff run on every configuration in signoff/

`make` netlists the xschem leaves into build/xschem/. `make test` runs the tcltest suite alone, `tclsh tcl/match.tcl` prints the matching networks and their impedances, and `make quiet-record` repeats the recorded oscillation run of doc/quiet_record.rst. One testbench at one corner runs with `signoff sim signoff/biapa.toml BENCH --corner tt`. `make layout` draws both pairs into build/layout/, and `make layout-plot` redraws doc/biapa_pairs.png through the klayout module of $PYTHON_EXE. The tools are ngspice 45, xschem, Magic, Netgen, KLayout, tclsh 8.6 with tcllib, and the sky130A kit under PDK_ROOT; `.ci/run` installs the Debian packages and stops if one of the others is missing.

## 5. Operating point

The driver pair runs class A at 3.6 mA a side by the mirror ratio, and draws 4.3 mA at vdd = 1.8 V through channel-length modulation. The power pair is biased class AB near threshold at 1.5 mA a side by the mirror ratio (1.9 mA at 1.8 V), where the rise of its transconductance with drive offsets the compression of the driver and of its own current, so the chain's gain stays flat up to the knee. The power pair uses L = 0.18 um, because at 0.15 um drain-induced barrier lowering raised its idle current at 1.98 V and -40 C and the chain compressed 1 dB below 8 dBm at ff_cold (doc/failures.rst, note 5). The replicas keep the stages' finger width and length, so the bias tracks process and temperature, while channel-length modulation lets the idle current rise with supply. The quiescent current at tt is 11.5, 13.3 and 14.3 mA at 1.62, 1.8 and 1.98 V (`signoff sim signoff/biapa.toml idle --corner tt --at vdd=1.62,1.8,1.98` on the circuits of commit bca601d, pairs extracted), and the supply current at OCP1dB at 1.98 V is 27.9 mA at ff_cold and 29.0 mA at ff_hot (section 2 run, interpolated at the input compression point). The tanks are sized on the extracted pairs. S21 at 2.4 GHz lies within 0.7 dB of each corner's largest S21 on the 40-points-a-decade sweep of the section 2 run, whose peaks fall between 2.37 and 2.51 GHz. The output balun presents about 200 ohm differential to the power drains, which allows a drain swing of about 1.3 V a side at the compression point (peak drain 3.14 V at tt).

## 6. Testbenches

The testbenches are plain ngspice decks in benches/, and their post scripts in tcl/ print the figures. Every bench drives rfin from a 50 ohm source, loads rfout with 50 ohm, and feeds vdd through 1 nH and 0.3 ohm.

| Bench | Run | Figures |
|---|---|---|
| sp | .sp from 0.1 to 10 GHz with a point at 2.4 GHz | s21_db, s12_db, s11_db, s22_db, mu_min, mu_min_ghz |
| neut | .ac at 2.4 GHz of each pair alone at its bias, drains driven differentially and in common mode | drv_residual_pct, pa_residual_pct, drv_cgd_ff, pa_cgd_ff, drv_cn_ff, pa_cn_ff |
| pcomp | Transients at -25 dBm and seven levels at most 2 dB apart across the knee, 20 cycles to settle and 30 measured | gain_db, ocp1db_dbm, icp1db_dbm, pae_pct, pout_max_dbm, vds_peak_v, vdg_peak_v, drv_vds_peak_v, drv_compression_db, spur_dbc, per-level fundamentals |
| idle | 400 ns transient, vdd ramped from 0 V, differential and common-mode kicks at 150 ns | iq_ma, ripple_mv and its five parts |
| neut_pair_drv, neut_pair_pa | neut of one pair alone, gates servoed to its tt side current (analog configurations) | drv_residual_pct or pa_residual_pct, with Cgd and Cn |

The crossings run every bench once more at four corners outside the specification's set (`make crossings`, section 7), and `make results` prints the table of section 2 from the last sign-off run. The measurement procs (Fourier over whole cycles, OCP1dB interpolation, PAE, Edwards-Sinsky mu, neutralization capacitances, ripple) are in tcl/rfmeas.tcl, and the loaded-transformer equation with the netlist reader is in tcl/xfmr.tcl. Both have tcltests in tests/.

## 7. Mismatch and crossings

The neut and idle benches were run once at tt with 30 mismatch samples on the extracted pairs (`signoff sim signoff/biapa.toml neut idle --corner tt --samples 30`, commit fb6d926). The worst residual was 3.06% for the driver pair and 1.89% for the power pair, the worst ripple after the kicks was 1.5e-7 mV, so no sample oscillated, and iq_ma ranged from 12.5 to 13.9 mA.

Every bench was also run once at four crossings by `make crossings` on commit bca601d: ss_cold, ff_hot at 1.62 V, ss transistors with low resistance and capacitance at 1.62 V and 85 C (ss_lowcap), and ff transistors with high resistance and capacitance at 1.98 V and -40 C (ff_highcap). The last two are defined in crossings/biapa_crossings.toml, outside CI. Every binding row held at every crossing. The least OCP1dB was 9.74 dBm (ss_lowcap), the least gain 16.4 dB (ss_lowcap), the worst residual 20.4% (driver, ff_hot at 1.62 V), and the least PAE 22.8% (ff_hot at 1.62 V). The stretch rows missed as at the locked corners, with S11 at -7.5 dB and a peak Vds of 3.52 V at ff_highcap. doc/crossings.rst holds every figure and the command lines. The first run of the crossings gave no compression figures at ff_highcap, and the pcomp ladder was mended (doc/failures.rst, note 11).

## 8. Open items

The following parts are not built yet and stand in signoff/pending: the real-number SystemVerilog model with its bench, the model rows and the stretch row oip3, and the planted fault swapped_output_balun of the model. Two stretch rows are missed and stand there too. S11 is -9.1 dB at tt and -7.6 dB at ff_hot against -10 dB (section 2 run, doc/failures.rst, note 8), and the power pair's peak Vds and Vdg at OCP1dB exceed the kit's documented 1.95 V at every corner (section 2). The transformers, the matching capacitors and the bias generator are not drawn, so the wiring between the pairs and the transformers is not in the simulations, and the bias generator keeps an estimated 10 fF on each centre-tap feed.

The design review of the plan is kept in doc/design_review.rst, and each design failure met so far is described in doc/failures.rst.
