# biapa: 2.4 GHz neutralized transmit driver on SKY130

biapa is a 2.4 GHz transmit driver for a SKY130 radio chip. It takes a single-ended 50 ohm input and drives 50 ohm at an output 1 dB compression point of at least 8 dBm. Two pseudo-differential common-source nfet_01v8 stages are coupled by three lumped transformers. Each stage is neutralized by two cross-coupled cap_mim_m3_1 capacitors (Cn), each from one drain to the opposite gate and sized against the pair's own Cgd, so that the gate-drain feedback no longer sets reverse isolation and stability. A replica-mirror bias generator sets both stages' currents from a 50 uA reference and reaches the gates through the transformers' centre taps.

Both neutralized pairs are drawn in Magic and pass DRC and LVS, and every row of the specification is judged with their capacitance-only extraction, while the transformers, matching capacitors and bias generator are simulated from their schematics. A real-number SystemVerilog model of the chain, fitted from the transistors at each corner, gives the system view (section 8). The gain step, the enable and the controller are not built yet (section 10).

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
| biapa_balun_out | spice/biapa_balun_out.spice | T3, lp 5 nH, ls 1.5 nH, about 170 ohm differential at the drains, 2.9 ohm poly in the secondary return for low-frequency stability |
| biapa_xfmr | spice/biapa_xfmr.spice | Lumped centre-tapped transformer, winding Q of 10 at 2.4 GHz |
| biapa_bias | xschem/biapa_bias.sch | Reference mirror, pfet mirrors, replica diodes, poly feed resistors |
| biapa_model | model/biapa_model.sv | Real-number model of the chain on the complex envelope, AM-AM and AM-PM read from a table |

The pins of the IP are listed in the following table.

| Pin | Direction | Description |
|---|---|---|
| rfin | input | 2.4 GHz input, 50 ohm, DC path to vss through T1 |
| rfout | output | 2.4 GHz output into 50 ohm, DC path to vss through T3 |
| iref | input | 50 uA reference current sunk by the block |
| vdd | supply | 1.62 to 1.98 V |
| vss | ground | |

## 2. Results

Every figure below comes from `signoff run signoff/biapa.toml` on commit 55836cd, whose verdict was SIGNOFF OPEN with every open item in signoff/pending. Both pairs were simulated as extracted from their layouts (capacitance only), and the bias generator and the passives (transformers, matching capacitors) from their schematics, which signoff reports as "on the schematic" because biapa_bias has no layout. The corners are those of the specification: tt (1.80 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 85 C), ff_cold (1.98 V, -40 C) and ff_hot (1.98 V, 85 C), with slow corners at high and fast corners at low resistance and capacitance. The table was printed by `make results`, which quotes the run's spec/values.csv and spec/table.md through tcl/quote_table.tcl. It gives each row's figure at each corner as signoff wrote it, followed by signoff's own worst figure, its place and its status.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Worst | Where | Status |
|---|---|---|---|---|---|---|---|---|---|
| gain (dB) | at least 12 | 19.5 | 18.21 | 15.58 | 24.42 | 19.62 | 15.584 | ss_hot | met on the schematic |
| ocp1db (dBm) | at least 8 | 11.11 | 11.12 | 10.45 | 10.08 | 10.93 | 10.077 | ff_cold | met on the schematic |
| pae (%) | at least 12 | 24.47 | 29.48 | 26.1 | 16.45 | 19.24 | 16.45 | ff_cold | met on the schematic |
| s12 (dB) | at most -25 | -120.6 to -118.2 (30 samples) |  |  |  |  | -118.15 | tt sample 19 | met on the schematic |
| mu | at least 1 | 1.23 | 1.243 | 1.262 | 1.205 | 1.219 | 1.2051 | ff_cold | met on the schematic |
| iq (mA) | at most 30 | 13.29 |  |  |  |  | 13.29 | tt | met on the schematic |
| neut_drv (%) | at most 30 | 2.702 | 18.64 | 18.81 | 20.63 | 20.41 | 20.634 | ff_cold | met on the schematic |
| neut_pa (%) | at most 30 | 1.73 | 18.46 | 18.42 | 18.03 | 17.88 | 18.459 | ss_cold | met on the schematic |
| function_tt (dB) | at least 12 | 19.6 |  |  |  |  | 19.597 | tt | met on the schematic |
| function (dB) | at least 12 | 19.6 | 18.31 | 15.66 | 24.26 | 19.8 | 15.658 | ss_hot | met on the schematic |
| quiet (mV) | at most 10 | 2e-07 | 5.1e-06 | 6.7e-06 | 4.605e-12 | 1.933e-11 | 6.7e-06 | ss_hot | met on the schematic |
| model_ocp1db (dBm) | at least 8 | 11.05 | 11.13 | 10.45 | 10.47 | 10.81 | 10.449 | ss_hot | met on the schematic |
| model_error (dB) | at most 1 | 0.05861 | 0.01262 | 0.0002038 | 0.3891 | 0.1166 | 0.38913 | ff_cold | met on the schematic |
| s11 (dB) | at most -10 | -9.074 | -11.1 | -11.1 | -7.575 | -7.55 | -7.5505 | ff_hot | missed on the schematic (stretch) |
| oip3 (dB) | at least 9 | 12.7 | 10.42 | 14.03 | 7.849 | 9.239 | 7.8493 | ff_cold | missed on the schematic (stretch) |
| spur (dBc) | at most -30 | -51.75 | -52.56 | -56.71 | -54.83 | -50.7 | -50.701 | ff_hot | met on the schematic |
| s21_band (dB) | at least 12 | 18.89 | 16.29 | 13.53 | 24.42 | 19.62 | 13.533 | ss_hot | met on the schematic |
| stress_vds (V) | at most 1.95 | 3.081 | 2.972 | 2.874 | 3.03 | 3.18 | 3.1802 | ff_hot | missed on the schematic (stretch) |
| stress_vdg (V) | at most 1.95 | 2.963 | 2.818 | 2.853 | 2.717 | 3.114 | 3.1144 | ff_hot | missed on the schematic (stretch) |

signoff judges s12 over 30 fixed-seed mismatch samples at tt alone, so the row has no figure at the other corners, where the sp runs of the same sign-off read -83.4 to -81.7 dB. The rows iq and function_tt are bounded at tt only. model_ocp1db and model_error come from the model bench (section 8), and s21_band is the project's row on the least S21 across the 2.400 to 2.4835 GHz band. The controller's rows are not measured, because the controller is not built. The stretch rows s11, oip3, stress_vds and stress_vdg are missed at one corner or more and gate nothing (section 10).

The design aims above the limits gate nothing and are not in the table: 2 dB on gain, 1 dB on s21_band, 1 dB on OCP1dB, 3 points on PAE, 10 dB on S12, a least mu of 1.2, and a model error of 0.3 dB. The run holds every aim but one, with a least gain of 15.58 dB and a least s21_band of 13.53 dB at ss_hot, an OCP1dB of 10.08 dBm, a PAE of 16.45% and a mu of 1.205 at ff_cold, and a worst S12 sample of -118.2 dB. The model error is 0.39 dB at ff_cold, above its aim (section 8).

The compression curves and the S-parameters of the same run are plotted below (`make plots`, which needs matplotlib from PyPI and reads the last sign-off run). The right-hand panel shows the model's curve over the transistor levels of the model bench at tt and at ff_cold, the corner with the largest model error.

![Output power and gain against input power at 2.4 GHz, five corners, and the model against the transistors](doc/compression.png)

![S21 and S11 from 0.1 to 10 GHz, five corners](doc/sparameters.png)

The power pair is stressed past the nfet_01v8 operating voltage at large drive. At OCP1dB the peak drain voltage is 2.87 to 3.18 V and the peak drain-gate voltage 2.72 to 3.11 V over the five corners (pcomp.vds_peak_v and vdg_peak_v, same run), and at the top compression level, at most 4 dB past the input compression point, they reach 3.42 and 3.49 V at ff_hot. The available input power should therefore stay at or below the top level of that run, which is -6 dBm at tt and -12 dBm at ff_cold. The project's stretch rows stress_vds and stress_vdg print both peaks against the 0 to 1.95 V range in which the kit documents nfet_01v8 (SkyWater SKY130 PDK documentation, device details, 1.8V NMOS FET), and both are missed at every corner.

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

`make` netlists the xschem leaves into build/xschem/. `make test` runs the tcltest suite alone, `tclsh tcl/match.tcl` prints the matching networks and their impedances, and `make quiet-record` repeats the recorded oscillation run of doc/quiet_record.rst. `make results` prints the table of section 2 from the last sign-off run, `make crossings` runs the crossings of section 7, and `make band-record`, `make coupling-record`, `make twotone-record` and `make touchstone` repeat the recorded runs of section 9. One testbench at one corner runs with `signoff sim signoff/biapa.toml BENCH --corner tt`. `make layout` draws both pairs into build/layout/, and `make layout-plot` redraws doc/biapa_pairs.png through the klayout module of $PYTHON_EXE. The tools are ngspice 45, xschem, Magic, Netgen, KLayout, Icarus Verilog, tclsh 8.6 with tcllib, and the sky130A kit under PDK_ROOT. `.ci/run` installs the Debian packages, installs Debian's Icarus where none is found, and stops if one of the others is missing.

## 5. Operating point

The driver pair runs class A at 3.6 mA a side by the mirror ratio, and draws 4.3 mA at vdd = 1.8 V through channel-length modulation. The power pair is biased class AB near threshold at 1.5 mA a side by the mirror ratio (1.9 mA at 1.8 V), where the rise of its transconductance with drive offsets the compression of the driver and of its own current, so the chain's gain stays flat up to the knee. The power pair uses L = 0.18 um, because at 0.15 um drain-induced barrier lowering raised its idle current at 1.98 V and -40 C and the chain compressed 1 dB below 8 dBm at ff_cold (doc/failures.rst, note 5). The replicas keep the stages' finger width and length, so the bias tracks process and temperature, while channel-length modulation lets the idle current rise with supply. The quiescent current at tt is 11.5, 13.3 and 14.3 mA at 1.62, 1.8 and 1.98 V (`signoff sim signoff/biapa.toml idle --corner tt --at vdd=1.62,1.8,1.98` on the circuits of commit bca601d, pairs extracted). The supply current at OCP1dB at 1.98 V is 31.1 mA at ff_cold and 32.1 mA at ff_hot, the supply power that rfmeas::compression interpolates at the input compression point of the section 2 run's pcomp levels, divided by 1.98 V. The tanks are sized on the extracted pairs and tuned above 2.4 GHz, so the slow corners, whose tanks sit lowest, keep 13.5 dB at 2.4835 GHz. A lower damping resistor or a tank tuned higher still costs band gain or OCP1dB at ff_cold (doc/failures.rst, note 15). S21 at 2.4 GHz lies within 0.7 dB of each corner's largest S21 on the 40-points-a-decade sweep of the section 2 run, whose peaks fall at 2.37 GHz at tt and the slow corners and at 2.51 GHz at the fast corners. The output balun presents about 170 ohm differential to the power drains, which allows a drain swing of about 1.3 V a side at the compression point (peak drain 3.08 V at tt).

## 6. Testbenches

The testbenches are plain ngspice decks in benches/, and their post scripts in tcl/ print the figures. Every bench drives rfin from a 50 ohm source, loads rfout with 50 ohm, and feeds vdd through 1 nH and 0.3 ohm.

| Bench | Run | Figures |
|---|---|---|
| sp | .sp from 0.1 to 10 GHz, a point at 2.4 GHz, and 11 points from 2.400 to 2.4835 GHz | s21_db, s12_db, s11_db, s22_db, s21_band_db, s21_band_ghz, mu_min, mu_min_ghz |
| neut | .ac at 2.4 GHz of each pair alone at its bias, drains driven differentially and in common mode | drv_residual_pct, pa_residual_pct, drv_cgd_ff, pa_cgd_ff, drv_cn_ff, pa_cn_ff |
| pcomp | Transients at -25 dBm and seven levels at most 2 dB apart across the knee, 20 cycles to settle and 30 measured | gain_db, ocp1db_dbm, icp1db_dbm, pae_pct, pout_max_dbm, vds_peak_v, vdg_peak_v, drv_vds_peak_v, drv_compression_db, spur_dbc, per-level fundamentals |
| idle | 400 ns transient, vdd ramped from 0 V, differential and common-mode kicks at 150 ns | iq_ma, ripple_mv and its five parts |
| model | Command bench: pcomp's ladder and eight fit levels on the transistors, then the fitted model in Icarus over the ladder and with two tones (section 8) | ocp1db_dbm, error_db, oip3_margin_db, transistor_ocp1db_dbm, icp1db_dbm, oip3_dbm, tone_dbm, im3_dbc, per-level outputs |
| neut_pair_drv, neut_pair_pa | neut of one pair alone, gates servoed to its tt side current (analog configurations) | drv_residual_pct or pa_residual_pct, with Cgd and Cn |
| twotone | Recorded run outside CI: two tones at 2.39 and 2.41 GHz, 30 ns to settle and 100 ns measured (records/biapa_twotone.toml) | tone_in_dbm, tone_dbm, im3_dbc, oip3_dbm |

The crossings run every bench once more at four corners outside the specification's set (`make crossings`, section 7). `make results` prints the table of section 2 from the spec/values.csv and spec/table.md of the last `signoff run signoff/biapa.toml`. Both targets write through tcl/quote_table.tcl, which quotes signoff's figures and statuses and judges nothing itself. The measurement procs (Fourier over whole cycles, OCP1dB interpolation, PAE, Edwards-Sinsky mu, neutralization capacitances, ripple, least in-band gain) are in tcl/rfmeas.tcl, the model's curve fit in tcl/amfit.tcl, the two-tone intercept in tcl/twotone.tcl, the Touchstone writer in tcl/touchstone.tcl, and the loaded-transformer equation with the netlist reader in tcl/xfmr.tcl. Each has tcltests in tests/, and tests/model.test runs the SystemVerilog model in Icarus against the Tcl curves.

The planted faults are patches in tests/faults/ that signoff applies to a copy of the project, each as a [[fault]] of signoff/biapa.toml. They are listed in the following table with the result of the section 2 run.

| Fault | Slip | Row | Result |
|---|---|---|---|
| uncrossed_neutralization | One drawn Cn of the power pair wired to its own side's gate (layout patch) | neut_pa | caught |
| undamped_centre_tap | The power pair's centre tap decoupled by a bare MIM capacitor, its damping resistor left out | quiet | caught |
| swapped_output_balun | T3's windings exchanged | model_ocp1db | not caught, listed in signoff/pending |
| swapped_output_balun_gain | The same patch | gain | caught |

The exchanged windings load the power drains with about 15 ohm in place of about 170 ohm, so the chain loses gain but compresses later, and the model's OCP1dB rises to 13.01 dBm at tt instead of falling (doc/failures.rst, note 14). LVS of biapa_pa_pair also fails under the layout patch (section 3).

## 7. Mismatch and crossings

The neut and idle benches were run once at tt with 30 mismatch samples on the extracted pairs (`signoff sim signoff/biapa.toml neut idle --corner tt --samples 30`, commit fb6d926). The worst residual was 3.06% for the driver pair and 1.89% for the power pair, the worst ripple after the kicks was 1.5e-7 mV, so no sample oscillated, and iq_ma ranged from 12.5 to 13.9 mA.

Every bench was also run at four crossings by `make crossings` on commit dd853dc. The crossings are ss_cold, ff at 1.62 V and 85 C with low resistance and capacitance (ff_hot_lowvdd), ss at 1.62 V and 85 C with low resistance and capacitance (ss_lowcap), and ff at 1.98 V and -40 C with high resistance and capacitance (ff_highcap). The last three are corners of crossings/biapa_crossings.toml, which includes signoff/biapa.toml and lies outside CI. Each crossing is one `signoff sim crossings/biapa_crossings.toml sp pcomp neut idle model --corner NAME`, so signoff judges every row there, including iq, function_tt and the 30 mismatch samples of s12. signoff gave every binding row as met at every crossing. The least OCP1dB was 9.62 dBm and the least gain and in-band gain 16.02 dB (ss_lowcap), the least PAE 21.3% and the worst residual 20.4% (driver, ff_hot_lowvdd), and the largest model error 0.071 dB (ff_hot_lowvdd). The stretch row s11 was missed at ff_hot_lowvdd and ss_lowcap (-7.55 and -7.53 dB), and stress_vds and stress_vdg were missed at every crossing, with a peak Vds of 3.41 V at ff_highcap. doc/crossings.rst is generated by `make crossings` from signoff's own tables and holds every figure, status and command line. The first run of the crossings gave no compression figures at ff_highcap, and the pcomp ladder was mended (doc/failures.rst, note 11).

## 8. Real-number model

model/biapa_model.sv is a SystemVerilog real-number model of the chain at one corner, written on the complex envelope at 2.4 GHz. Its input is the available input wave at rfin, a (peak volts into 50 ohm, so that the available power is |a|^2/100 ohm), and its output is b, the envelope of v(rfout) across the 50 ohm load. For an input of available power P (dBm) the model gives

    b = 10^(G(P)/20) exp(j Phi(P)) a

where G is the transducer gain in dB and Phi the phase shift. G and Phi are piecewise cubic Hermite curves through the fitted points, so they pass through every point with a continuous slope. Each interior slope is the weighted harmonic mean of the two neighbouring secants, or zero where they differ in sign, so the curves never overshoot the points. Below the lowest point the gain and phase of that point hold, and above the highest point both follow the last secant in dB, with the first slope zero and the last equal to that secant so that the slope stays continuous there too. The ports are listed in the following table.

| Port | Direction | Description |
|---|---|---|
| in_re, in_im | input, real | Available input wave at rfin, peak volts |
| out_re, out_im | output, real | Envelope of v(rfout), peak volts |
| TABLE | parameter | Path of the corner's AM-AM and AM-PM table |

The table is read when the model starts. It holds comment lines starting with #, the number of rows, then one row a line of pin_dbm, gain_db, phase_deg, gain_slope and phase_slope by rising pin_dbm. The model stops with an error on a missing file, a short or garbled row, or a pin that does not rise.

The table of each corner is written by the model bench (benches/model.tcl, the command bench `model` of signoff/biapa.toml), which simulates the chain through signoff's header and netlist of that corner, so the pairs are extracted as in every other bench. It runs pcomp's own deck with its adaptive ladder for the transistor OCP1dB, then eight fit levels, one 1 dB above the -25 dBm reference and one half a ladder step above each of the seven other levels, so that the highest lies past that corner's knee. Each fit level settles 20 cycles and is measured over 30. The gain and phase are those of the rfout fundamental against half the open-circuit source, and amfit::fit (tcl/amfit.tcl) computes the slopes. No fit level may lie within 0.05 dB of a ladder level. The model then runs in Icarus at the ladder's eight levels, and the same rfmeas::compression that pcomp uses gives model.ocp1db_dbm, with model.error_db the absolute difference from the transistors. Two equal tones each 10 dB below the model's own input compression point drive it over 256 samples of one beat period, and the third-order products at three times the tone offset give OIP3 = P_tone + (P_tone - P_IM3)/2, from the weaker tone and the stronger product. model.oip3_margin_db is OIP3 less the model's OCP1dB. The bench takes about 95 s at one corner.

The model's figures of the section 2 run are listed in the following table. OCP1dB of the transistors is the pcomp row, and the other columns are the model rows as signoff wrote them, with OIP3 from the model bench's log.

| Corner | Transistor OCP1dB (dBm) | Model OCP1dB (dBm) | Error (dB) | OIP3 (dBm) | OIP3 less OCP1dB (dB) |
|---|---|---|---|---|---|
| tt | 11.11 | 11.05 | 0.059 | 23.75 | 12.70 |
| ss_cold | 11.12 | 11.13 | 0.013 | 21.55 | 10.42 |
| ss_hot | 10.45 | 10.45 | 0.0002 | 24.48 | 14.03 |
| ff_cold | 10.08 | 10.47 | 0.389 | 18.32 | 7.85 |
| ff_hot | 10.93 | 10.81 | 0.117 | 20.05 | 9.24 |

The model meets both model rows at every corner, and its error is within the 0.3 dB aim except at ff_cold. There the chain compresses softly from small signals, and its gain at the -25 dBm reference lies 0.08 dB above that of the lowest fit level, which the model holds below -24 dBm. The model's compression at each ladder level therefore reads about 0.08 dB low, which moves its 1 dB point 0.39 dB up the gentle slope. The stretch row oip3 is missed at ff_cold, where OIP3 lies 7.85 dB above OCP1dB against the 9 dB asked.

The model is memoryless. A transistor two-tone run at tt compares its OIP3 with the chain's own (section 9).

## 9. Recorded runs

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

The model's OIP3 was compared with a transistor two-tone transient at tt by `make twotone-record` (commit db2eb78, doc/twotone_record.rst). Tones at 2.39 and 2.41 GHz, each -17.57 dBm available and 10 dB below the model's input compression point, gave an OIP3 of 22.07 dBm and third-order products of -40.5 dBc at rfout, against 23.75 dBm and -43.8 dBc from the model at the same drive. The memoryless model is optimistic by about 1.7 dB of OIP3 at tt.

`make touchstone` writes build/touchstone/biapa_CORNER.s2p for tt, ss_cold, ss_hot, ff_cold and ff_hot. They are Touchstone version 1 files (`# GHZ S RI R 50`, 0.1 to 10 GHz at 40 points a decade) converted by tcl/touchstone.tcl from the sweep of `signoff sim signoff/biapa.toml sp --corner CORNER --samples 0`, and a comment line in each names the corner, the commit and the command. The files are not committed.

## 10. Open items

The following parts are not built yet and stand in signoff/pending: the programmable gain step biapa_atten, the enable pa_en with its power-down and turn-on rows, the controller biapa_ctrl with its self-checking bench, reset test, ramp bench and OpenROAD flow, the controller's locked rows, and its planted fault ramp_skips_steps.

The planted fault swapped_output_balun is a listed miss (section 6, doc/failures.rst, note 14). Four stretch rows are missed and stand there too. S11 is -9.07 dB at tt and -7.55 dB at ff_hot against -10 dB (doc/failures.rst, note 8). The model's OIP3 lies 7.85 dB above its OCP1dB at ff_cold against 9 dB (section 8). The power pair's peak Vds and Vdg at OCP1dB exceed the kit's documented 1.95 V at every corner (section 2). The transformers, the matching capacitors and the bias generator are not drawn, so the wiring between the pairs and the transformers is not in the simulations, the bias generator keeps an estimated 10 fF on each centre-tap feed, and the coupling between the baluns must be kept under 0.01 once they are drawn (section 9).

The design review of the plan is kept in doc/design_review.rst, and each design failure met so far is described in doc/failures.rst.
