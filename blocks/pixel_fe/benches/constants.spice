* constants of the pixel_fe benches: the injection capacitor and the electron charge
.param cinj=240a q=1.602177e-19

* the same values as vectors of the const plot, which every plot of a deck's control block can read
.csparam cinj={cinj}
.csparam q={q}
