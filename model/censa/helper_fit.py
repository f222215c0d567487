# ============================================================================
# helper_fit.py                     Helper dead zone, pump and leakage fit
# ============================================================================

import math

from . import ngspice

VCTRL = 0.33
NEAR, FAR = 600e-12, 800e-12          # leads beyond the dead zone
CHARGES = ("q_up_near", "q_up_far", "q_dn_near", "q_dn_far")


def deck(context):
    vdd = context.corner.vdd
    return f"""* helper fit: fll_pfd driving fll_cp
{context.includes()}
* The PFD's stacked nodes need a path to ground at -40 C. The shunt at iout is
* added back in the leakage.
.option rshunt=1e10
.param lead=0 enable=1

.subckt fit_inv vdd vss in out
Nn  out in vss vss nmos_rvt l=20n nfin=2
Np  out in vdd vdd pmos_rvt l=20n nfin=2
.ends fit_inv

* ----------------------------------------------------------------------------
* Supplies, bias and clocks
* ----------------------------------------------------------------------------
* ibias is an ideal 20 uA rather than bias_cgm, so that the fit does not move
* with the bias block.
Vdd    vdd    0      {vdd}
Vss    vss    0      0
Ibias  vdd    ibias  20u
Vref   ref_in 0      PULSE({vdd} 0 1.485n 30p 30p 1.97n 4n)
Vdiv   div_in 0      PULSE({vdd} 0 {{1.485n+lead}} 30p 30p 1.97n 4n)
Ven    en_in  0      {{{vdd}*(1-enable)}}
Xref   vdd vss ref_in clk_ref fit_inv
Xdiv   vdd vss div_in clk_div fit_inv
Xen    vdd vss en_in  en      fit_inv

* ----------------------------------------------------------------------------
* Helper and loop filter
* ----------------------------------------------------------------------------
Xpfd   vdd vss clk_ref clk_div en up dn fll_pfd
Xcp    vdd vss up dn en ibias iout fll_cp
Vmeas  iout   vctrl  0
Vhold  vhold  0      {VCTRL}
Rhold  vhold  vctrl  1
Rf     vctrl  vf     {{2e3*res_scale}}
C1     vf     vss    {{32e-12*cap_scale}}
C2     vctrl  vss    {{1.5e-12*cap_scale}}

.control
set num_threads=1
let charges = vector(4)

* charge of the first cycle at each lead
let i = 0
foreach value {NEAR} {FAR} {-NEAR} {-FAR}
  alterparam lead = $value
  reset
  tran 1p 4.5n 0 1p
  meas tran q integ i(vmeas) from=0.5n to=4.5n
  let charges[i] = q
  let i = i + 1
end
{chr(10).join(f"let {name} = charges[{index}]" for index, name in enumerate(CHARGES))}
print {" ".join(CHARGES)}

* loop state: PFD in reset, pump isolated
alterparam enable = 0
reset
op
let leak = i(vmeas) + v(iout)/1e10
print leak
.endc
.end
"""


def measure(context, folder):
    """Dead zones, pump currents near vctrl 0.33 V and isolated leakage of the helper."""
    log = ngspice.run(deck(context), folder, "helper_fit")
    found = ngspice.measures(log, CHARGES + ("leak",))
    up_near, up_far, dn_near, dn_far = (found[name] for name in CHARGES)

    # straight line through the two leads beyond the dead zone
    i_up = (up_far - up_near) / (FAR - NEAR)
    i_dn = (dn_near - dn_far) / (FAR - NEAR)
    if not (i_up > 0 and i_dn > 0 and up_near > 0 and dn_near < 0):
        raise ngspice.SimulationError(f"helper fit: no pump charge beyond the dead zone ({found}); see {folder}")
    result = {"dead_zone_up_s": NEAR - up_near / i_up,
              "dead_zone_dn_s": NEAR + dn_near / i_dn,
              "i_up_a": i_up,
              "i_dn_a": i_dn,
              "leak_a": found["leak"]}
    if not all(math.isfinite(value) for value in result.values()):
        raise ngspice.SimulationError(f"helper fit: a figure is not finite ({result}); see {folder}")
    if not (0 < result["dead_zone_up_s"] < NEAR and 0 < result["dead_zone_dn_s"] < NEAR):
        raise ngspice.SimulationError(f"helper fit: the dead zone lies outside 0 to 600 ps ({result}); see {folder}")
    return result
