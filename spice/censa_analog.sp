* ============================================================================
* censa_analog.sp                   CENSA analog top level
* ============================================================================

.subckt censa_analog vdd vss ref_in band3 band2 band1 band0 s3 s2 s1 s0
+ en_bias en_ring en_gm en_pfd en_cp en_out preset gm1 gm0 win1 win0
+ clk_ref clk_div up dn win_hi win_lo tune_hi tune_lo vctrl clk_out

* reference and bias
Xref   vdd vss ref_in clk_ref samp                              ref_buffer
Xbias  vdd vss en_bias win1 win0 ibias_gm ibias_cp vref vhi vlo vpreset
+      vtune_hi vtune_lo                                        bias_cgm

* oscillator and output
Xring  vdd vss vctrl band3 band2 band1 band0 en_ring ph0 ph1 ph2 ring_vco
Xout   vdd vss ph1 en_out clk_out                               out_buffer

* sub-sampling path
Xsamp  vdd vss ph0 samp vhold                                   ss_sampler
Xgm    vdd vss vhold vref samp ph0 en_gm gm1 gm0 ibias_gm vctrl cmp_clk en_ring
+      ss_gm
Xcmp   vdd vss vhold vhi vlo cmp_clk win_hi win_lo              window_comparator

* tuning monitor
Xtune  vdd vss vctrl vtune_hi vtune_lo cmp_clk tune_hi tune_lo  window_comparator replica_cap=1e-12 replica_fixed=0 kick=0  $ references as stiff as vctrl, tap time constant 2.6 ns at slow

* frequency-locked helper
Xpfd   vdd vss clk_ref clk_div en_pfd up dn                     fll_pfd
Xcp    vdd vss up dn en_cp ibias_cp vctrl                       fll_cp
Xpre   vdd vss ph2 modulus prescaled                            prescaler23
Xcount vdd vss prescaled s3 s2 s1 s0 modulus clk_div            swallow_counter

* loop filter
Xfilt  vdd vss vctrl vpreset preset                             loop_filter
.ends censa_analog
