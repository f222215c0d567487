* ============================================================================
* loop_filter.sp                    Behavioural loop filter with preset switch
* ============================================================================

.subckt loop_filter vdd vss vctrl vpreset preset mc=0
R1     vctrl nc1 {2e3*res_scale}
C1     nc1 vss {32e-12*cap_scale}
C2     vctrl vss {1.5e-12*cap_scale}
Spre   vctrl vpreset preset vss closed
.model closed sw vt=0.35 vh=0.01 ron=500 roff=1e12
.ends loop_filter
