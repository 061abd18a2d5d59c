* one front-end with its bias stub, sensor, injection capacitor and discriminator load
.param vdd=1.2 ileak=0.2p hit_window=5u cf_delta=0 csensor=2f
.include constants.spice
.include ../../../build/pixel_fe/pixel_fe_prelayout.spice
.include bias_stub.spice

Vsupply vdd 0 {vdd}
Vcell vdd_cell 0 {vdd}
Xbias ibias ibiasn idb ibiasp ireset vshift vcasd vcasp vcasn vcasb vdd 0 bias_stub
Xdut in pulse outa outd ibias ibiasn idb ibiasp ireset vshift vcasd vcasp vcasn vcasb vdd_cell 0 pixel_fe

* sensor: 2 fF by default and its leakage, which flows out of IN
Csensor in 0 {csensor}
Ileak in 0 {ileak}
Cinj pulse in {cinj}

* Cf moved by a fraction of its design value, for the spread of the drawn coupling
Cdelta outa in {cf_delta * cf_design}

* load on OUTD, at most 3 fF in all
Cload outd 0 3f

* the default gmin of 1e-12 S would carry a picoampere at 1 V
.option gmin=1e-15
.nodeset v(in)=0.67 v(outa)=0.7 v(xdut.n2)=0.15 v(xdut.n4)=1.05 v(xdut.nf)=0.25
