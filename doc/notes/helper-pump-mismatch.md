# Helper pump: up and down currents apart under mismatch

With device mismatch switched on (mc=1 on fll_pfd and fll_cp), the up and down currents of five seeds at the typical corner differed by at most 3.6, 4.5, 5.1, 10.5 and 28.3% over vctrl 0.15 to 0.5 V. Without mismatch they agree within 3.8% at the typical, slow and fast corners. The replica loop matches the replica sink to the replica source, so the pump in use depends on how well Nsink matches Nsinkr and Npsrc matches Npsrcr. These pairs run at 3 to 6 µA a fin, in weak inversion, where gm/Id is near 20 per volt and an offset of a few millivolts moves the current by several percent. In the worst seed the sinks differ by 9.7 mV and the sources by 5.3 mV, and a weak bias mirror (114 µA instead of 183 µA) pushes both further into weak inversion.

Doubling the fins of the four devices and of the amplifier pair, with the same currents, gave 5.5 to 23.6% on the same seeds, which is no real gain, because the lower current density raises gm/Id as fast as the offsets fall. A real cure needs the current sources at a higher overdrive with more area, that is stacked devices, and the headroom at vctrl 0.15 V (slow) does not allow a second device in series. The design is kept as it is. Within the dead zone the pump is off, so the mismatch changes the acquisition speed on one side but not the locked state.

The dead zone moved by less than 15 ps over the same seeds, and the pumped charge for a 500 ps lead ranged from 18 to 39 fC (32 fC without mismatch), mostly from the 2-fin bias mirror.

The runs used a copy of benches/helper.sp with mc=1 on both blocks and the leakage and filter sections removed, at `.option seed` 2 to 6.
