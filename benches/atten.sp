biapa_atten alone between 50 ohm ports at 2.4 GHz
* ==============================================================================
* atten.sp: loss, steps, match and drive of the gain step
* ==============================================================================

.param freq = 2.4e9

Vdd   vdd  0 {vdd}
Vatt0 att0 0 0
Vatt1 att1 0 0
Vatt2 att2 0 0

* ports, open-circuit amplitude behind 50 ohm (0.894 V is +3 dBm available)
Vin  in  0 dc 0 ac 1 sin(0 0.02 {freq}) portnum 1 z0 50
Vout out 0 dc 0 ac 0 portnum 2 z0 50

Xdut in out att0 att1 att2 vdd 0 biapa_atten

.control
set num_threads=1
let vhigh = @vdd[dc]

* ------------------------------------------------------------------------------
* Drive levels and timing
* ------------------------------------------------------------------------------

* The gate feeds settle in about 6 ns, so 76 cycles are run before the 20
* cycles that are measured.
let period = 1/2.4e9
let tstart = 76*period
let tstop = 96*period
let tstep = period/64

let vsmall = 0.02
let vlarge = 0.894

define lower(a, b) ((a) + (b))/2 - abs((a) - (b))/2
define upper(a, b) ((a) + (b))/2 + abs((a) - (b))/2

* v(out) is linearized onto tstep, so that its mean times cos(wt) over the
* measured cycles is a whole-cycle Fourier integral
let first = floor(tstart/tstep + 0.5)
let last = floor(tstop/tstep + 0.5) - 1

* ------------------------------------------------------------------------------
* Small signal at 000, 001, 011, 111
* ------------------------------------------------------------------------------

sp lin 1 2.4g 2.4g
let tmp = -db(S_2_1)
set loss0 = "$&tmp"
let tmp = db(S_1_1)
set match0 = "$&tmp"

alter vatt0 dc = $&vhigh
sp lin 1 2.4g 2.4g
let tmp = -db(S_2_1)
set loss1 = "$&tmp"
let tmp = db(S_1_1)
set match1 = "$&tmp"

alter vatt1 dc = $&vhigh
sp lin 1 2.4g 2.4g
let tmp = -db(S_2_1)
set loss2 = "$&tmp"
let tmp = db(S_1_1)
set match2 = "$&tmp"

alter vatt2 dc = $&vhigh
sp lin 1 2.4g 2.4g
let tmp = -db(S_2_1)
set loss3 = "$&tmp"
let tmp = db(S_1_1)
set match3 = "$&tmp"

* ------------------------------------------------------------------------------
* Drive at 111, then at 000
* ------------------------------------------------------------------------------

save v(out) v(in) xdut.node1 xdut.leg0_in xdut.gate_shunt0 xdut.gate_bypass0 xdut.gate_thru

alter vin sin = [ 0 $&vsmall 2.4e9 ]
tran $&tstep $&tstop 0 $&tstep
linearize v(out)
let phase = 2*pi*2.4e9*time[first,last]
let amplitude = 2*sqrt(mean(v(out)[first,last]*cos(phase))^2 + mean(v(out)[first,last]*sin(phase))^2)
let tmp = 20*log10(vsmall/2/amplitude)
set small3 = "$&tmp"

alter vin sin = [ 0 $&vlarge 2.4e9 ]
tran $&tstep $&tstop 0 $&tstep

* cell 0's off bypass switch, between in and node1
let low = lower(v(in), v(xdut.node1))
let tmp = vecmax(-low)
set junction3 = "$&tmp"
let tmp = vecmax(v(xdut.gate_bypass0) - low)
set gate3 = "$&tmp"

* the off thru switch, between in and out
let low = lower(v(in), v(out))
let tmp = upper(vecmax(-low), $junction3)
set junction3 = "$&tmp"
let tmp = upper(vecmax(v(xdut.gate_thru) - low), $gate3)
set gate3 = "$&tmp"

linearize v(out)
let phase = 2*pi*2.4e9*time[first,last]
let amplitude = 2*sqrt(mean(v(out)[first,last]*cos(phase))^2 + mean(v(out)[first,last]*sin(phase))^2)
let tmp = 20*log10(vlarge/2/amplitude)
set large3 = "$&tmp"

alter vatt0 dc = 0
alter vatt1 dc = 0
alter vatt2 dc = 0

alter vin sin = [ 0 $&vsmall 2.4e9 ]
tran $&tstep $&tstop 0 $&tstep
linearize v(out)
let phase = 2*pi*2.4e9*time[first,last]
let amplitude = 2*sqrt(mean(v(out)[first,last]*cos(phase))^2 + mean(v(out)[first,last]*sin(phase))^2)
let tmp = 20*log10(vsmall/2/amplitude)
set small0 = "$&tmp"

alter vin sin = [ 0 $&vlarge 2.4e9 ]
tran $&tstep $&tstop 0 $&tstep

* cell 0's off shunt switches, source on vss
let low = lower(v(xdut.leg0_in), 0)
let tmp = vecmax(-low)
set junction0 = "$&tmp"
let tmp = vecmax(v(xdut.gate_shunt0) - low)
set gate0 = "$&tmp"

linearize v(out)
let phase = 2*pi*2.4e9*time[first,last]
let amplitude = 2*sqrt(mean(v(out)[first,last]*cos(phase))^2 + mean(v(out)[first,last]*sin(phase))^2)
let tmp = 20*log10(vlarge/2/amplitude)
set large0 = "$&tmp"

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

let loss_db  = $loss0
let step1_db = $loss1 - $loss0
let step2_db = $loss2 - $loss1
let step3_db = $loss3 - $loss2
let range_db = $loss3 - $loss0
let step_error_db = upper(upper(abs(step1_db - 3), abs(step2_db - 3)), abs(step3_db - 3))
let s11_db   = upper(upper($match0, $match1), upper($match2, $match3))
let drive_000_db = abs($large0 - $small0)
let drive_111_db = abs($large3 - $small3)
let tran_loss_000_db = $small0
let tran_loss_111_db = $small3
let junction_fwd_v = upper($junction0, $junction3)
let gate_off_v = upper($gate0, $gate3)

echo "loss_db = $&loss_db"
echo "step1_db = $&step1_db"
echo "step2_db = $&step2_db"
echo "step3_db = $&step3_db"
echo "range_db = $&range_db"
echo "step_error_db = $&step_error_db"
echo "s11_db = $&s11_db"
echo "s11_000_db = $match0"
echo "s11_001_db = $match1"
echo "s11_011_db = $match2"
echo "s11_111_db = $match3"
echo "drive_000_db = $&drive_000_db"
echo "drive_111_db = $&drive_111_db"
echo "tran_loss_000_db = $&tran_loss_000_db"
echo "tran_loss_111_db = $&tran_loss_111_db"
echo "junction_fwd_v = $&junction_fwd_v"
echo "gate_off_v = $&gate_off_v"
.endc
.end
