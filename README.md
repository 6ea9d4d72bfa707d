# biapa: 2.4 GHz neutralized transmit driver on SKY130

biapa is a 2.4 GHz transmit driver for a SKY130 radio chip. It takes a single-ended 50 ohm input and drives 50 ohm at an output 1 dB compression point of at least 8 dBm. Two pseudo-differential common-source nfet_01v8 stages are coupled by three lumped transformers. Each stage is neutralized by two cross-coupled cap_mim_m3_1 capacitors (Cn), each from one drain to the opposite gate and sized against the pair's own Cgd, so that the gate-drain feedback no longer sets reverse isolation and stability. A replica-mirror bias generator sets both stages' currents from a 50 uA reference and reaches the gates through the transformers' centre taps.

This is a first cut at transistor level. Every row is simulated on schematics, the two pairs are not drawn yet, and the real-number model is not built yet (section 6).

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
| biapa_drv_pair | xschem/biapa_drv_pair.sch | 2 x nfet_01v8 48 um / 0.15 um, Cn 11.6 fF crossed |
| biapa_interstage | spice/biapa_interstage.spice | T2, lp 5.7 nH, ls 12 nH, MIM tuning, poly damping resistor across the driver drains |
| biapa_pa_pair | xschem/biapa_pa_pair.sch | 2 x nfet_01v8 160 um / 0.18 um, Cn 38.7 fF crossed |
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

Every figure below comes from `signoff run signoff/biapa.toml` on commit 3bba244, schematic netlists with junction areas and estimated wire loads, at the corners of the specification: tt (1.80 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 85 C), ff_cold (1.98 V, -40 C) and ff_hot (1.98 V, 85 C), with slow corners at high and fast corners at low resistance and capacitance. The rows and their worst corners are given in the following table.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Status |
|---|---|---|---|---|---|---|---|
| Gain (sp.s21_db), dB | at least 12 | 19.08 | 17.19 | 14.52 | 23.95 | 19.36 | met, worst ss_hot |
| OCP1dB (pcomp.ocp1db_dbm), dBm | at least 8 | 11.77 | 11.72 | 11.07 | 11.42 | 11.78 | met, worst ss_hot |
| PAE at OCP1dB (pcomp.pae_pct), % | at least 12 | 28.6 | 32.1 | 28.4 | 22.5 | 24.1 | met, worst ff_cold |
| S12 (sp.s12_db), dB, 30 mismatch samples at tt | at most -25 | -127.4 worst sample | | | | | met |
| Least mu, 0.1 to 10 GHz (sp.mu_min) | above 1 | 1.095 | 1.095 | 1.095 | 1.095 | 1.095 | met, least at 0.1 GHz |
| Quiescent current (idle.iq_ma), mA | at most 30 at tt | 12.90 | 10.61 | 10.95 | 16.08 | 15.08 | met |
| Driver residual \|Cgd - Cn\|/Cgd (neut), % | at most 30 | 2.2 | 22.6 | 22.9 | 23.0 | 22.7 | met, worst ff_cold |
| Power pair residual (neut), % | at most 30 | 0.8 | 22.4 | 22.4 | 19.2 | 19.0 | met, worst ss_cold |
| Transient gain at -25 dBm (pcomp.gain_db), dB | at least 12 | 19.06 | 17.16 | 14.51 | 23.73 | 19.39 | met |
| Ripple after kicks (idle.ripple_mv), mV | at most 10 | 3e-11 | 3.8e-6 | 5.1e-6 | 2e-11 | 4e-11 | met |
| Non-harmonic spur under drive (pcomp.spur_dbc), dBc | at most -30 | -61.1 | -65.1 | -65.6 | -58.1 | -59.4 | met (project row) |
| S11 (sp.s11_db), dB, stretch | at most -10 | -9.01 | -11.03 | -11.04 | -7.52 | -7.50 | missed, gates nothing |
| Model OCP1dB and model error | | | | | | | not built |
| OIP3 margin, stretch | | | | | | | not built |

The compression curves and the S-parameters of the same run are plotted below (`make plots`, which needs matplotlib from PyPI and reads the last sign-off run).

![Output power and gain against input power at 2.4 GHz, five corners](doc/compression.png)

![S21 and S11 from 0.1 to 10 GHz, five corners](doc/sparameters.png)

The power pair is stressed past the nfet_01v8 operating voltage at large drive. At OCP1dB the peak drain voltage is 2.90 to 3.28 V and the peak drain-gate voltage 2.87 to 3.26 V over the five corners (pcomp.vds_peak_v and vdg_peak_v, same run), and at the top compression level, at most 4 dB past the input compression point, they reach 3.68 and 3.97 V at ff_hot. The available input power should therefore stay at or below the top level of that run, which is -3 dBm at tt and -9 dBm at ff_cold. The project's stretch rows stress_vds and stress_vdg print both peaks against the 0 to 1.95 V range in which the kit documents nfet_01v8 (SkyWater SKY130 PDK documentation, device details, 1.8V NMOS FET), and both are missed at every corner.

## 3. Use

`signoff` is a tool that the project needs: it supplies the kit models and corners to the testbenches and judges every figure against the limits in signoff/biapa.limits.toml. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending, which lists each unmet row and unbuilt part with its reason.

    make run      # compression table at tt
    make check    # Tcl tests, then signoff run on every configuration in signoff/

`make` netlists the xschem leaves into build/xschem/. `make test` runs the tcltest suite alone, `tclsh tcl/match.tcl` prints the matching networks and their impedances, and `make quiet-record` repeats the recorded oscillation run of doc/quiet_record.rst. One testbench at one corner runs with `signoff sim signoff/biapa.toml BENCH --corner tt`. The tools are ngspice 45, xschem, tclsh 8.6 with tcllib, and the sky130A kit under PDK_ROOT; `.ci/run` installs the Debian packages and stops if one of the others is missing.

## 4. Operating point

The driver pair runs class A at 3.6 mA a side by the mirror ratio, and draws 4.3 mA at vdd = 1.8 V through channel-length modulation. The power pair is biased class AB near threshold at 1.5 mA a side by the mirror ratio (1.9 mA at 1.8 V), where the rise of its transconductance with drive offsets the compression of the driver and of its own current, so the chain's gain stays flat up to the knee. The power pair uses L = 0.18 um, because at 0.15 um drain-induced barrier lowering raised its idle current at 1.98 V and -40 C and the chain compressed 1 dB below 8 dBm at ff_cold (doc/failures.rst, note 5). The output balun presents about 200 ohm differential to the power drains, which allows a drain swing of about 1.3 V a side at the compression point (peak drain 3.14 V at tt).

## 5. Testbenches

The testbenches are plain ngspice decks in benches/, and their post scripts in tcl/ print the figures. Every bench drives rfin from a 50 ohm source, loads rfout with 50 ohm, and feeds vdd through 1 nH and 0.3 ohm.

| Bench | Run | Figures |
|---|---|---|
| sp | .sp from 0.1 to 10 GHz with a point at 2.4 GHz | s21_db, s12_db, s11_db, s22_db, mu_min, mu_min_ghz |
| neut | .ac at 2.4 GHz of each pair alone at its bias, drains driven differentially and in common mode | drv_residual_pct, pa_residual_pct, drv_cgd_ff, pa_cgd_ff, drv_cn_ff, pa_cn_ff |
| pcomp | Transients at -25 dBm and seven levels at most 2 dB apart across the knee, 20 cycles to settle and 30 measured | gain_db, ocp1db_dbm, icp1db_dbm, pae_pct, pout_max_dbm, vds_peak_v, vdg_peak_v, drv_vds_peak_v, drv_compression_db, spur_dbc, per-level fundamentals |
| idle | 400 ns transient, vdd ramped from 0 V, differential and common-mode kicks at 150 ns | iq_ma, ripple_mv and its five parts |

The measurement procs (Fourier over whole cycles, OCP1dB interpolation, PAE, Edwards-Sinsky mu, neutralization capacitances, ripple) are in tcl/rfmeas.tcl, and the loaded-transformer equation with the netlist reader is in tcl/xfmr.tcl. Both have tcltests in tests/.

## 6. Open items

The following parts are not built yet and stand in signoff/pending: the real-number SystemVerilog model with its bench and the model rows, the layout of both pairs with their analog configurations, the planted faults swapped_output_balun and layout_uncrossed_cn, the power pair's voltage stress, which misses its stretch rows, and S11, which is a stretch row. Corners were closed only as far as the table shows, and the crossings have not been run.

The neut and idle benches were run once at tt with 30 mismatch samples (`signoff sim signoff/biapa.toml neut idle --corner tt --samples 30`, circuits of commit ce95379 before the wire loads were added, schematic). The worst residual was 2.64% for the driver and 0.97% for the power pair, the worst ripple was 1e-7 mV, and iq_ma ranged from 12.3 to 13.9 mA.

The design review of the plan is kept in doc/design_review.rst, and each design failure met so far is described in doc/failures.rst.
