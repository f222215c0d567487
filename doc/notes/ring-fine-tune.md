# Ring: fine tune dead below 0.3 V

An NMOS on vctrl in the shared footer conducts only above its threshold. With Ntune alone, band 9 at typical tuned by 0.002 and 0.04 per volt (K_vco/f) from 0.15 to 0.33 V and by 0.21 to 0.29 above, against the 0.3 that the loop needs everywhere on the range.

A PMOS on vctrl (Ninject) now feeds current into the footer. At low vctrl it lifts the footer and slows the pull-downs, and it turns off as vctrl rises, where Ntune takes over. Band 9 now tunes by 0.36 to 0.42 per volt, and every band at every corner and crossing by 0.30 to 0.49. Ninject draws up to 0.25 mA at 0.15 V, and Ninjecten cuts it when en is low. The footer devices are 40 nm long to lower their flicker noise.

The failure was shown by deleting Ninject and Ninjecten from spice/ring_vco.sp and running the bench at band=9 with vtune set to 0.15, 0.2375, 0.325, 0.4125 and 0.5:

    python3 -m censa.ngspice benches/ring_vco.sp --corner typical
