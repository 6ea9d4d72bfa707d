biapa under a 3:1 load mismatch at eight phases, drive gated off
* ==============================================================================
* rugged.sp: the chain into a 3:1 VSWR load, then gated off
* ==============================================================================

.include spice/biapa.spice
.include benches/chip_iref.spice

.param amp   = 0
.param freq  = 2.4e9
.param toff  = 1
.param td    = 1n
.param rterm = 50
.csparam freq = {freq}

* supply feed and reference
Vsup  vsup  0     {vdd}
Lfeed vsup  vfeed 1n
Rfeed vfeed vdd   0.3
Xref  vdd   iref  vdd 0 chip_iref

* gated source
* The drive stops at toff, a whole number of cycles, where the sine is zero.
Vsine sine  0     dc 0 sin(0 {amp} {freq})
Bsrc  src   0     V = v(sine)*u({toff} - time)
Rsrc  src   rfin  50

* load
* A lossless 50 ohm line of delay td ahead of rterm. With rterm = 150 ohm
* (Gamma = +0.5) the reflection at rfout is 0.5 exp(-j 2 w td), so
* td = (1 - m/16)/freq puts it at +45 m degrees. rterm = 50 ohm is the
* matched load.
Tload rfout 0     tl 0 Z0=50 TD={td}
Rterm tl    0     {rterm}

Xdut rfin rfout iref vdd 0 0 0 vdd 0 biapa

.save v(src) v(rfout) v(tl)
+ v(xdut.dpp) v(xdut.dpn) v(xdut.gpp) v(xdut.gpn)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=10

let fc     = freq
print fc > freq.txt
let tstep  = 1/(128*fc)

* probes settle 20 cycles and are measured over 30
let probe_from = 20/fc
let probe_to   = 50/fc
let probe_stop = 50.5/fc
let probe_save = 19/fc

* loaded runs settle 30 cycles, are measured over 30, then ring for 48
let drive_off  = 60/fc
let drive_stop = 108.5/fc
let drive_save = 29/fc

* ------------------------------------------------------------------------------
* Input compression point into 50 ohm
* ------------------------------------------------------------------------------

* Loop vectors are made here in the const plot, because a vector first made
* after a transient belongs to that transient's plot and is lost with it.
let ref_dbm    = -25
let probe_dbm  = ref_dbm
let gain_ref   = 0
let squeeze    = 0
let found      = 0
let tries      = 0
let low_dbm    = ref_dbm
let low_db     = 0
let high_dbm   = 0
let high_db    = 0
let icp_dbm    = 0
let drive_dbm  = 0
let level      = 0
let load       = 0
let phase      = 0
let td         = 1e-9
let rterm      = 50

* The ladder climbs in 3 dB steps from -19 dBm to the first probe compressed
* by 1 dB, four halvings narrow that step to 0.19 dB, and the point is then
* interpolated linearly. The probes are placed by the rfout fundamental
* alone, and the post script measures the compression again at the point.
alterparam toff = 1
while tries < 16
  let amp = sqrt(8*50*1e-3*10^(probe_dbm/10))
  alterparam amp = $&amp
  reset
  tran $&tstep $&probe_stop $&probe_save $&tstep
  let cosine = v(rfout)*cos(2*pi*fc*time)
  let sine   = v(rfout)*sin(2*pi*fc*time)
  meas tran out_re integ cosine from=$&probe_from to=$&probe_to
  meas tran out_im integ sine from=$&probe_from to=$&probe_to
  let out_amp = 2*sqrt(out_re^2 + out_im^2)/(probe_to - probe_from)
  let gain = 10*log10(out_amp^2/100/1e-3) - probe_dbm
  if tries = 0
    let gain_ref = gain
    wrdata reference.txt v(src) v(rfout) v(tl)
    let probe_dbm = -19
  else
    let squeeze = gain_ref - gain
    if found = 0
      if squeeze >= 1
        let found = 1
        let high_dbm = probe_dbm
        let high_db  = squeeze
      else
        let low_dbm = probe_dbm
        let low_db  = squeeze
      end
    else
      if squeeze >= 1
        let high_dbm = probe_dbm
        let high_db  = squeeze
      else
        let low_dbm = probe_dbm
        let low_db  = squeeze
      end
      let found = found + 1
    end
    if found = 0
      let probe_dbm = probe_dbm + 3
    else
      if found > 4
        break
      end
      let probe_dbm = (low_dbm + high_dbm)/2
    end
  end
  let tries = tries + 1
end
if found > 0
  let icp_dbm = low_dbm + (1 - low_db)*(high_dbm - low_dbm)/(high_db - low_db)
  print icp_dbm > icp.txt
end
echo "rugged: bracket $&low_dbm to $&high_dbm dBm, $&low_db to $&high_db dB, icp $&icp_dbm dBm"

* ------------------------------------------------------------------------------
* Loaded runs
* ------------------------------------------------------------------------------

* Level 0 drives at the point and level 1 4 dB above it. Load 0 is 50 ohm,
* loads 1 to 8 are the 3:1 load at 0 to 315 degrees.
if found > 0
  alterparam toff = $&drive_off
  let level = 0
  while level < 2
    let drive_dbm = icp_dbm + 4*level
    let amp = sqrt(8*50*1e-3*10^(drive_dbm/10))
    alterparam amp = $&amp
    let load = 0
    while load < 9
      if load = 0
        let rterm = 50
        let td    = 1/fc
      else
        let rterm = 150
        let phase = load - 1
        let td    = (1 - phase/16)/fc
      end
      alterparam rterm = $&rterm
      alterparam td = $&td
      if level = 0
        print rterm > rterm{$&load}.txt
      end
      reset
      tran $&tstep $&drive_stop $&drive_save $&tstep
      wrdata drive{$&level}_load{$&load}.txt v(src) v(rfout) v(tl) v(xdut.dpp) v(xdut.dpn) v(xdut.gpp) v(xdut.gpn)
      let load = load + 1
    end
    let level = level + 1
  end
end
.endc
.end
