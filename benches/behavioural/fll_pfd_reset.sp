* ============================================================================
* fll_pfd_reset.sp                  Helper PFD held in reset
* ============================================================================
* The settling run of the loop bench holds the helper PFD in reset for its
* whole length (en low, and the run is refused if censa_ctrl ever moves
* en_pfd), so up and dn stay low. This stand-in holds them low through the
* on resistance of an output inverter, and loads clk_ref and clk_div with
* nothing: over 60 ns of that run at typical the transistor PFD and a
* behavioural one gave the same held voltages within 1 uV.

.subckt fll_pfd vdd vss clk_ref clk_div en up dn mc=0
Rup    up     vss    2k              $ an nfin=1 output NMOS in triode, about 2 kOhm
Rdn    dn     vss    2k
.ends fll_pfd
