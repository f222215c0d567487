* filter_noise bench: noise of the loop filter on vctrl at the lock point, preset gate off
* ============================================================================
* filter_noise.sp                   Loop filter noise into vctrl
* ============================================================================

.include ../spice/loop_filter.sp

.param vlock=0.342
.param aj=1.2e-15 pj=88n

* Every node carries 10 GOhm to ground, as in the loop runs.
.options rshunt=1e10

* ----------------------------------------------------------------------------
* Filter and its loads
* ----------------------------------------------------------------------------
* As in the loop_filter bench: vctrl drives the ring's two tuning
* transistors with their drains near their levels in the running ring. The
* preset gate is off and its tap stands at the lock point. Lhold puts vctrl
* there in the operating point and is open from 1 kHz on (6 GOhm against
* the 100 MOhm of C2), because the gates' leakage alone left vctrl at
* 0.15 V at slow. It is noiseless. The tuning monitor's
* latch inputs are left out; their gate noise is far below R1's.

Vdd         vdd 0           {vdd}
Vpre        vpreset 0       DC {vlock} AC 1
Vpreset     preset 0        0

Vfoot       foot 0          0.1
Vinject     inject 0        {vdd-0.25}
Ntune       foot vctrl 0 0        nmos_rvt l=40n nfin=16 asej={16*aj} adej={16*aj} psej={16*pj} pdej={16*pj}
Ninject     inject vctrl vdd vdd  pmos_lvt l=20n nfin=7 asej={7*aj} adej={7*aj} psej={7*pj} pdej={7*pj}
Cw_vctrl    vctrl 0         {2*wire_cap}
Lhold       vpreset vctrl   1e6

Xfilt       vdd 0 vctrl vpreset preset loop_filter

.control
set num_threads=1
set filetype=ascii
op
print v(vctrl)
noise v(vctrl) Vpre dec 10 1k 100g 1
setplot previous
write filter_noise.raw
.endc
.end
