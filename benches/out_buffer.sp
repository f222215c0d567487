* out_buffer bench: delay, edges, duty and supply into the ADC clock tree at 8 and 6 GHz
* ============================================================================
* out_buffer.sp                     Output driver into 30 fF
* ============================================================================

.include ../spice/out_buffer.sp

.param aj=1.2e-15 pj=88n
.param fclk=8e9
.csparam supply={vdd}

* Every node carries 10 GOhm to ground, as in the loop runs.
.option method=trap rshunt=1e10

* ----------------------------------------------------------------------------
* Drive and load
* ----------------------------------------------------------------------------
* ph1 comes from an inverter sized like the ring's phase buffer, driven with
* the swing of a ring stage (0.1 V to vdd) and 38 ps edges, as in the
* detector bench. clk_out drives 30 fF, which stands for the ADC clock tree,
* as in the loop runs. out_buffer has its own supply so that its current is
* read alone. en is high until 2.4 ns and low after, which must park
* clk_out.

Vdd         vdd 0           {vdd}
Vdd_out     vdd_out 0       {vdd}
Vring       ring0 0         PULSE(0.1 {vdd} 0 38p 38p {0.5/fclk-38p} {1/fclk})
Nbuf_p      ph1 ring0 vdd vdd pmos_lvt l=20n nfin=20 asej={20*aj} adej={20*aj} psej={20*pj} pdej={20*pj}
Nbuf_n      ph1 ring0 0 0     nmos_lvt l=20n nfin=20 asej={20*aj} adej={20*aj} psej={20*pj} pdej={20*pj}
Cw_ph1      ph1 0           {wire_cap}
Ven         en 0            PWL(0 {vdd} 2.4n {vdd} 2.42n 0)

Xout        vdd_out 0 ph1 en clk_out out_buffer
Cload       clk_out 0       30f

.control
set num_threads=1
let half = supply/2
let lo = 0.2*supply
let hi = 0.8*supply
* 8 GHz, then 6 GHz; the edges of the eighth output cycle are measured,
* and en falls at 2.4 ns.
let delay_8g_ps = 0
let duty_8g_pct = 0
let rise_8g_ps = 0
let fall_8g_ps = 0
let power_8g_uw = 0
let parked_swing_mv = 0
let parked_level_v = 0
let delay_6g_ps = 0
let duty_6g_pct = 0
let power_6g_uw = 0
foreach f 8e9 6e9
  let fnow = $f
  let high = 0.5/fnow - 38e-12
  let per = 1/fnow
  alter @vring[pulse] = [ 0.1 $&supply 0 38p 38p $&high $&per ]
  tran 0.5p 3.2n 0 0.5p
  let start = 8/fnow
  meas tran in_rise when v(ph1)=half fall=1 from=$&start
  meas tran out_rise when v(clk_out)=half rise=1 from=$&start
  meas tran out_fall when v(clk_out)=half fall=1 from=$&out_rise
  meas tran out_next when v(clk_out)=half rise=1 from=$&out_fall
  meas tran r20 when v(clk_out)=lo rise=1 from=$&start
  meas tran r80 when v(clk_out)=hi rise=1 from=$&start
  meas tran f80 when v(clk_out)=hi fall=1 from=$&out_rise
  meas tran f20 when v(clk_out)=lo fall=1 from=$&out_rise
  let stop = start + 4/fnow
  meas tran supply_avg avg i(vdd_out) from=$&start to=$&stop
  meas tran parked_min min v(clk_out) from=2.8n to=3.2n
  meas tran parked_max max v(clk_out) from=2.8n to=3.2n
  if $f = 8e9
    let delay_8g_ps = 1e12*(out_rise - in_rise)
    let duty_8g_pct = 100*(out_fall - out_rise)/(out_next - out_rise)
    let rise_8g_ps = 1e12*(r80 - r20)
    let fall_8g_ps = 1e12*(f20 - f80)
    let power_8g_uw = -1e6*supply*supply_avg
    let parked_swing_mv = 1000*(parked_max - parked_min)
    let parked_level_v = parked_max
  else
    let delay_6g_ps = 1e12*(out_rise - in_rise)
    let duty_6g_pct = 100*(out_fall - out_rise)/(out_next - out_rise)
    let power_6g_uw = -1e6*supply*supply_avg
  end
end

setplot const
print delay_8g_ps duty_8g_pct rise_8g_ps fall_8g_ps power_8g_uw
print delay_6g_ps duty_6g_pct power_6g_uw parked_swing_mv parked_level_v
.endc
