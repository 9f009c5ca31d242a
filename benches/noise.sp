stage-1 noise in amplification, an estimate from .noise plus kT/C
xbias ibias vbn vbp vbcn vbcp vdd 0 bias
xcore vinp vinn low low high high low high resp resn resp resn low high low high low vrefp vrefn vcm
+ vbn vbp vbcn vbcp vdd 0 mdac1_core

* stage 2 sampling as the load
xloadp vcm resp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xloadq vcm resp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xloadn vcm resn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xloado vcm resn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1

* phases held in phi2, D = 0 and N = +1
vdd vdd 0 {vdd}
ibias vdd ibias 10u
vhigh high 0 {vdd}
vlow low 0 0
vrefp vrefp 0 1.3
vrefn vrefn 0 0.5
vcm vcm 0 0.9
vinp vinp 0 0.9
vinn vinn 0 0.9

* The summing nodes and the sensing node of the common-mode loop have no DC path.
* Noiseless resistors with the network's own 10 us time constants place them
* without changing the network above a few tens of kHz.
rfp xcore.xp resp 25meg noisy=0
rfn xcore.xn resn 25meg noisy=0
rsp xcore.xp vcm 12.5meg noisy=0
rsn xcore.xn vcm 12.5meg noisy=0
rhold xcore.cmfb shift 100meg noisy=0
eshift shift 0 vol='(v(resp) + v(resn))/2 + v(xcore.vsink) - v(vcm)'

* one unit alone, for kT/C at this corner
vunit unit 0 dc 0 ac 1
xunit unit 0 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1

.control
set num_threads=1
ac lin 1 1meg 1meg
let unit_ff = -imag(i(vunit))/(2*pi*1meg)*1e15
echo "unit_ff = $&unit_ff"
noise v(resp,resn) vunit dec 20 1k 10g
setplot noise2
let output_uv = onoise_total*1e6
echo "output_uv = $&output_uv"
.endc
.end
