biapa gain compression at eight input levels, 2.4 GHz
* ==============================================================================
* pcomp.sp: large-signal sweep of the whole chain
* ==============================================================================

.include spice/biapa.spice
.include benches/chip_iref.spice

.param amp  = 0
.param freq = 2.4e9
.csparam freq = {freq}

* supply feed and reference
Vsup  vsup  0     {vdd}
Lfeed vsup  vfeed 1n
Rfeed vfeed vdd   0.3
Xref  vdd   iref  vdd 0 chip_iref

* source and load
Vsrc  src   0 dc 0 sin(0 {amp} {freq})
Rsrc  src   rfin  50
Rload rfout 0     50

Xdut rfin rfout iref vdd 0 0 0 vdd 0 biapa

.save v(src) v(rfout) v(vsup) i(vsup)
+ v(xdut.ddp) v(xdut.ddn) v(xdut.gpp) v(xdut.gpn) v(xdut.dpp) v(xdut.dpn)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=10

* 20 cycles settle, 30 are measured, at 128 points a cycle. At 96 points
* the soft knee at ff_cold read 0.46 dB higher.
* The post script takes its frequency from freq.txt, so that it measures at
* the frequency that this run was given.
let fc     = freq
print fc > freq.txt
let tfrom  = 20/fc
let tto    = 50/fc
let tstop  = 50.5/fc
let tsave  = 19/fc
let tstep  = 1/(128*fc)

* A probe above the reference only places the ladder, so it measures 10
* cycles after the same 20 of settling.
let probe_to   = 30/fc
let probe_stop = 30.5/fc

* probe ladder
* Loop vectors are made here in the const plot, because a vector first made
* after a transient belongs to that transient's plot and is lost with it.
* A level is probed by the rfout fundamental alone, taken by integration
* inside ngspice. It only places the measured levels, which the post script
* measures again from the written waveforms. The ladder looks for the first
* level on a 3 dB grid above -25 dBm that is 1 dB compressed. It starts 9 dB
* up, which every corner's chain passes uncompressed, and steps back down the
* grid where that first probe is already compressed.
let ref_dbm   = -25
let probe_dbm = ref_dbm
let gain_ref  = 0
let found     = 0
let tries     = 0
let down      = 0
let squeezed  = 0
let level     = 0
let pin_dbm   = 0
let top_dbm   = 0
let bottom_dbm = 0
let spacing   = 0
let mto       = 0
while tries < 14
  if probe_dbm > ref_dbm + 33
    break
  end
  let amp = sqrt(8*50*1e-3*10^(probe_dbm/10))
  alterparam amp = $&amp
  reset
  if tries = 0
    let mto = tto
    tran $&tstep $&tstop $&tsave $&tstep
    wrdata level0.txt v(src) v(rfout) v(vsup) i(vsup) v(xdut.ddp) v(xdut.ddn) v(xdut.gpp) v(xdut.gpn) v(xdut.dpp) v(xdut.dpn)
  else
    let mto = probe_to
    tran $&tstep $&probe_stop $&tsave $&tstep
  end
  let cosine = v(rfout)*cos(2*pi*fc*time)
  let sine   = v(rfout)*sin(2*pi*fc*time)
  meas tran out_re integ cosine from=$&tfrom to=$&mto
  meas tran out_im integ sine from=$&tfrom to=$&mto
  let out_amp = 2*sqrt(out_re^2 + out_im^2)/(mto - tfrom)
  let gain = 10*log10(out_amp^2/100/1e-3) - probe_dbm
  if tries = 0
    let gain_ref = gain
    let probe_dbm = ref_dbm + 9
  else
    let squeezed = 0
    if gain < gain_ref - 1
      let squeezed = 1
    end
    if squeezed = 1
      if tries = 1
        let down = 1
      end
      if down = 0
        let found = 1
        break
      end
      if probe_dbm > ref_dbm + 3
        let probe_dbm = probe_dbm - 3
      else
        let found = 1
        break
      end
    else
      let probe_dbm = probe_dbm + 3
      if down = 1
        let found = 1
        break
      end
    end
  end
  let tries = tries + 1
end
echo "pcomp: probe found $&found at $&probe_dbm dBm"

* Seven measured levels end 1 dB above the first probe that was compressed
* by 1 dB. They are 2 dB apart, or closer where the gain is so high that the
* ladder would reach down to the reference level. Where the ladder starts
* well above the reference, its first level is moved down to 2 dB above it,
* so that a chain that compresses softly from small signals is seen there
* and the six levels across the knee stay 2 dB apart.
let top_dbm    = probe_dbm + 1
let bottom_dbm = top_dbm - 12
let first_dbm  = ref_dbm + 2
if bottom_dbm < first_dbm
  let bottom_dbm = first_dbm
end
let spacing = (top_dbm - bottom_dbm)/6
let level = 1
while level <= 7
  let pin_dbm = bottom_dbm + spacing*(level - 1)
  if level = 1
    let pin_dbm = first_dbm
  end
  let amp = sqrt(8*50*1e-3*10^(pin_dbm/10))
  alterparam amp = $&amp
  reset
  tran $&tstep $&tstop $&tsave $&tstep
  wrdata level{$&level}.txt v(src) v(rfout) v(vsup) i(vsup) v(xdut.ddp) v(xdut.ddn) v(xdut.gpp) v(xdut.gpn) v(xdut.dpp) v(xdut.dpn)
  let level = level + 1
end
.endc
.end
