* loop_filter bench: preset, charge step and spike, gate leakage, loaded by the ring's tuning gates and the tuning monitor
* ============================================================================
* loop_filter.sp                    R-C1-C2 filter and its preset gate
* ============================================================================

.include ../spice/loop_filter.sp
.include ../spice/window_comparator.sp

.param aj=1.2e-15 pj=88n
.csparam supply={vdd}
.csparam caps={cap_scale}

* Every node carries 10 GOhm to ground, as in the loop runs.
.option method=trap rshunt=1e10

* ----------------------------------------------------------------------------
* Filter and its loads
* ----------------------------------------------------------------------------
* vctrl drives the ring's two tuning transistors, as sized in ring_vco, with
* their drains held near their levels in the running ring (a whole ring at
* 8 GHz for the sequencer's preset would take most of the run's time), and
* the tuning monitor's comparator. The preset source stands for bias_cgm's
* vpreset tap, 0.47 vdd; from 965 ns it stands 0.15 V lower, so that the
* current through the open gate is its off leakage. The gate is on for
* 384 ns, as the sequencer holds it. A transconductor pulse is a current of
* 30 uA for 330 ps, 10 fC, into vctrl at 900 ns, when vctrl has settled
* from the preset's release.

Vdd         vdd 0           {vdd}
Vpre        vpreset 0       PWL(0 {0.47*vdd} 965n {0.47*vdd} 965.1n {0.47*vdd-0.15})
Vpreset     preset 0        PWL(0 {vdd} 384n {vdd} 384.02n 0)
Ipulse      0 vctrl         PULSE(0 30u 900n 1p 1p 330p 1)

Vfoot       foot 0          0.1
Vinject     inject 0        {vdd-0.25}
Ntune       foot vctrl 0 0        nmos_rvt l=40n nfin=16 asej={16*aj} adej={16*aj} psej={16*pj} pdej={16*pj}
Ninject     inject vctrl vdd vdd  pmos_lvt l=20n nfin=7 asej={7*aj} adej={7*aj} psej={7*pj} pdej={7*pj}
Cw_vctrl    vctrl 0         {2*wire_cap}

Vthi        vthi 0          {0.64*vdd}
Vtlo        vtlo 0          {0.32*vdd}
Vclk        cmp_clk 0       PULSE(0 {vdd} 1n 30p 30p 1.97n 4n)
Xtune       vdd 0 vctrl vthi vtlo cmp_clk tune_hi tune_lo window_comparator replica_cap=1e-12 replica_fixed=0 kick=0

Xfilt       vdd 0 vctrl vpreset preset loop_filter
.ic v(vctrl)=0 v(xfilt.nc1)=0

.control
set num_threads=1
* vctrl from 0 V with the preset gate on until 384 ns, the pulse at 900 ns.
* The step is taken from 899.9 to 960 ns (14 time constants of R1 with
* C2 in series with C1), less the drift at the rate of the 20 ns before it.
tran 1p 1u 0 5p uic
let target = 0.47*supply
meas tran v_half find v(vctrl) at=192n
meas tran v_release find v(vctrl) at=384n
meas tran v_open find v(vctrl) at=390n
meas tran v_settled find v(vctrl) at=449.9n
meas tran v_early find v(vctrl) at=879.8n
meas tran v_before find v(vctrl) at=899.9n
meas tran v_peak max v(vctrl) from=900n to=901n
meas tran v_after find v(vctrl) at=960n
meas tran leak_avg avg i(vpre) from=975n to=1u

setplot const
let preset_half_mv = 1000*(tran1.v_half - tran1.target)
let preset_error_mv = 1000*(tran1.v_release - tran1.target)
let release_step_mv = 1000*(tran1.v_open - tran1.v_release)
let drift_mv = 1000*(tran1.v_settled - tran1.v_open)
let late_drift_mv = 1000*(tran1.v_before - tran1.v_early)
let step_mv = 1000*((tran1.v_after - tran1.v_before) - 3*(tran1.v_before - tran1.v_early))
let step_expected_mv = 1000*10e-15/(33.5e-12*caps)
let spike_mv = 1000*(tran1.v_peak - tran1.v_before)
let gate_leak_na = 1e9*abs(tran1.leak_avg)
print preset_half_mv preset_error_mv release_step_mv drift_mv late_drift_mv
print step_mv step_expected_mv spike_mv gate_leak_na
.endc
