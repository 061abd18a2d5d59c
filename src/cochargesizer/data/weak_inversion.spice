* weak inversion of sg13_lv_nmos and sg13_lv_pmos for the hand model, at two currents a decade apart
* every device has its drain held 0.3 V beyond its gate instead of tied to it, because a plain diode at
* ff_hot sits within one or two UT of zero and leaves saturation, which bends the fitted slope.
* the nmos mirror devices are measured at their own width, since at W = 0.15 um their drain dependence
* drops to a third. a copy with its drain at the rail gives that dependence, except at picoamperes,
* where junction and gate leakage at 1.2 V swamp it.
.param offset=0.3 rail=1.2

* the default gmin of 1e-12 S would carry a picoampere at 1 V
.option gmin=1e-15

Vrail rail 0 {rail}

* nmos 0.15/0.3 um: M1
In0p15x0p3lo 0 dn0p15x0p3lo 1n
Vn0p15x0p3lo dn0p15x0p3lo gn0p15x0p3lo {offset}
Xn0p15x0p3lo dn0p15x0p3lo gn0p15x0p3lo 0 0 sg13_lv_nmos w=0.15u l=0.3u ng=1
In0p15x0p3hi 0 dn0p15x0p3hi 10n
Vn0p15x0p3hi dn0p15x0p3hi gn0p15x0p3hi {offset}
Xn0p15x0p3hi dn0p15x0p3hi gn0p15x0p3hi 0 0 sg13_lv_nmos w=0.15u l=0.3u ng=1
Vn0p15x0p3copy rail cn0p15x0p3 0
Xn0p15x0p3copy cn0p15x0p3 gn0p15x0p3lo 0 0 sg13_lv_nmos w=0.15u l=0.3u ng=1

* nmos 0.6/4 um: M0
In0p6x4lo 0 dn0p6x4lo 4n
Vn0p6x4lo dn0p6x4lo gn0p6x4lo {offset}
Xn0p6x4lo dn0p6x4lo gn0p6x4lo 0 0 sg13_lv_nmos w=0.6u l=4u ng=1
In0p6x4hi 0 dn0p6x4hi 40n
Vn0p6x4hi dn0p6x4hi gn0p6x4hi {offset}
Xn0p6x4hi dn0p6x4hi gn0p6x4hi 0 0 sg13_lv_nmos w=0.6u l=4u ng=1
Vn0p6x4copy rail cn0p6x4 0
Xn0p6x4copy cn0p6x4 gn0p6x4lo 0 0 sg13_lv_nmos w=0.6u l=4u ng=1

* nmos 1.8/4 um: M2
In1p8x4lo 0 dn1p8x4lo 12n
Vn1p8x4lo dn1p8x4lo gn1p8x4lo {offset}
Xn1p8x4lo dn1p8x4lo gn1p8x4lo 0 0 sg13_lv_nmos w=1.8u l=4u ng=1
In1p8x4hi 0 dn1p8x4hi 120n
Vn1p8x4hi dn1p8x4hi gn1p8x4hi {offset}
Xn1p8x4hi dn1p8x4hi gn1p8x4hi 0 0 sg13_lv_nmos w=1.8u l=4u ng=1
Vn1p8x4copy rail cn1p8x4 0
Xn1p8x4copy cn1p8x4 gn1p8x4lo 0 0 sg13_lv_nmos w=1.8u l=4u ng=1

* nmos 0.3/8 um: M10 and its replica
In0p3x8lo 0 dn0p3x8lo 2n
Vn0p3x8lo dn0p3x8lo gn0p3x8lo {offset}
Xn0p3x8lo dn0p3x8lo gn0p3x8lo 0 0 sg13_lv_nmos w=0.3u l=8u ng=1
In0p3x8hi 0 dn0p3x8hi 20n
Vn0p3x8hi dn0p3x8hi gn0p3x8hi {offset}
Xn0p3x8hi dn0p3x8hi gn0p3x8hi 0 0 sg13_lv_nmos w=0.3u l=8u ng=1
Vn0p3x8copy rail cn0p3x8 0
Xn0p3x8copy cn0p3x8 gn0p3x8lo 0 0 sg13_lv_nmos w=0.3u l=8u ng=1

* nmos 0.6/16 um: M10 doubled in both sides by the seed
In0p6x16lo 0 dn0p6x16lo 2n
Vn0p6x16lo dn0p6x16lo gn0p6x16lo {offset}
Xn0p6x16lo dn0p6x16lo gn0p6x16lo 0 0 sg13_lv_nmos w=0.6u l=16u ng=1
In0p6x16hi 0 dn0p6x16hi 20n
Vn0p6x16hi dn0p6x16hi gn0p6x16hi {offset}
Xn0p6x16hi dn0p6x16hi gn0p6x16hi 0 0 sg13_lv_nmos w=0.6u l=16u ng=1
Vn0p6x16copy rail cn0p6x16 0
Xn0p6x16copy cn0p6x16 gn0p6x16lo 0 0 sg13_lv_nmos w=0.6u l=16u ng=1

* pmos 0.15/0.3 um: M3
Ip0p15x0p3lo dp0p15x0p3lo 0 1n
Vp0p15x0p3lo gp0p15x0p3lo dp0p15x0p3lo {offset}
Xp0p15x0p3lo dp0p15x0p3lo gp0p15x0p3lo rail rail sg13_lv_pmos w=0.15u l=0.3u ng=1
Ip0p15x0p3hi dp0p15x0p3hi 0 10n
Vp0p15x0p3hi gp0p15x0p3hi dp0p15x0p3hi {offset}
Xp0p15x0p3hi dp0p15x0p3hi gp0p15x0p3hi rail rail sg13_lv_pmos w=0.15u l=0.3u ng=1
Vp0p15x0p3copy cp0p15x0p3 0 0
Xp0p15x0p3copy cp0p15x0p3 gp0p15x0p3lo rail rail sg13_lv_pmos w=0.15u l=0.3u ng=1

* pmos 0.15/4 um: M7 at picoamperes
Ip0p15x4lo dp0p15x4lo 0 1p
Vp0p15x4lo gp0p15x4lo dp0p15x4lo {offset}
Xp0p15x4lo dp0p15x4lo gp0p15x4lo rail rail sg13_lv_pmos w=0.15u l=4u ng=1
Ip0p15x4hi dp0p15x4hi 0 10p
Vp0p15x4hi gp0p15x4hi dp0p15x4hi {offset}
Xp0p15x4hi dp0p15x4hi gp0p15x4hi rail rail sg13_lv_pmos w=0.15u l=4u ng=1

* pmos 0.15/6 um: M11 and the VCASB replica
Ip0p15x6lo dp0p15x6lo 0 1n
Vp0p15x6lo gp0p15x6lo dp0p15x6lo {offset}
Xp0p15x6lo dp0p15x6lo gp0p15x6lo rail rail sg13_lv_pmos w=0.15u l=6u ng=1
Ip0p15x6hi dp0p15x6hi 0 10n
Vp0p15x6hi gp0p15x6hi dp0p15x6hi {offset}
Xp0p15x6hi dp0p15x6hi gp0p15x6hi rail rail sg13_lv_pmos w=0.15u l=6u ng=1
Vp0p15x6copy cp0p15x6 0 0
Xp0p15x6copy cp0p15x6 gp0p15x6lo rail rail sg13_lv_pmos w=0.15u l=6u ng=1

* pmos 0.15/14 um: M5 and M6 at picoamperes
Ip0p15x14lo dp0p15x14lo 0 1p
Vp0p15x14lo gp0p15x14lo dp0p15x14lo {offset}
Xp0p15x14lo dp0p15x14lo gp0p15x14lo rail rail sg13_lv_pmos w=0.15u l=14u ng=1
Ip0p15x14hi dp0p15x14hi 0 10p
Vp0p15x14hi gp0p15x14hi dp0p15x14hi {offset}
Xp0p15x14hi dp0p15x14hi gp0p15x14hi rail rail sg13_lv_pmos w=0.15u l=14u ng=1

.control
op
let offset_v = v(dn0p6x4lo) - v(gn0p6x4lo)
let copy_v = v(rail)
print offset_v copy_v

let n0p15x0p3_lo_v = v(gn0p15x0p3lo)
let n0p15x0p3_hi_v = v(gn0p15x0p3hi)
let n0p15x0p3_lo_a = @in0p15x0p3lo[dc]
let n0p15x0p3_hi_a = @in0p15x0p3hi[dc]
let n0p15x0p3_copy = i(vn0p15x0p3copy) / n0p15x0p3_lo_a
print n0p15x0p3_lo_v n0p15x0p3_hi_v n0p15x0p3_lo_a n0p15x0p3_hi_a n0p15x0p3_copy

let n0p6x4_lo_v = v(gn0p6x4lo)
let n0p6x4_hi_v = v(gn0p6x4hi)
let n0p6x4_lo_a = @in0p6x4lo[dc]
let n0p6x4_hi_a = @in0p6x4hi[dc]
let n0p6x4_copy = i(vn0p6x4copy) / n0p6x4_lo_a
print n0p6x4_lo_v n0p6x4_hi_v n0p6x4_lo_a n0p6x4_hi_a n0p6x4_copy

let n1p8x4_lo_v = v(gn1p8x4lo)
let n1p8x4_hi_v = v(gn1p8x4hi)
let n1p8x4_lo_a = @in1p8x4lo[dc]
let n1p8x4_hi_a = @in1p8x4hi[dc]
let n1p8x4_copy = i(vn1p8x4copy) / n1p8x4_lo_a
print n1p8x4_lo_v n1p8x4_hi_v n1p8x4_lo_a n1p8x4_hi_a n1p8x4_copy

let n0p3x8_lo_v = v(gn0p3x8lo)
let n0p3x8_hi_v = v(gn0p3x8hi)
let n0p3x8_lo_a = @in0p3x8lo[dc]
let n0p3x8_hi_a = @in0p3x8hi[dc]
let n0p3x8_copy = i(vn0p3x8copy) / n0p3x8_lo_a
print n0p3x8_lo_v n0p3x8_hi_v n0p3x8_lo_a n0p3x8_hi_a n0p3x8_copy

let n0p6x16_lo_v = v(gn0p6x16lo)
let n0p6x16_hi_v = v(gn0p6x16hi)
let n0p6x16_lo_a = @in0p6x16lo[dc]
let n0p6x16_hi_a = @in0p6x16hi[dc]
let n0p6x16_copy = i(vn0p6x16copy) / n0p6x16_lo_a
print n0p6x16_lo_v n0p6x16_hi_v n0p6x16_lo_a n0p6x16_hi_a n0p6x16_copy

let p0p15x0p3_lo_v = v(rail) - v(gp0p15x0p3lo)
let p0p15x0p3_hi_v = v(rail) - v(gp0p15x0p3hi)
let p0p15x0p3_lo_a = @ip0p15x0p3lo[dc]
let p0p15x0p3_hi_a = @ip0p15x0p3hi[dc]
let p0p15x0p3_copy = i(vp0p15x0p3copy) / p0p15x0p3_lo_a
print p0p15x0p3_lo_v p0p15x0p3_hi_v p0p15x0p3_lo_a p0p15x0p3_hi_a p0p15x0p3_copy

let p0p15x4_lo_v = v(rail) - v(gp0p15x4lo)
let p0p15x4_hi_v = v(rail) - v(gp0p15x4hi)
let p0p15x4_lo_a = @ip0p15x4lo[dc]
let p0p15x4_hi_a = @ip0p15x4hi[dc]
print p0p15x4_lo_v p0p15x4_hi_v p0p15x4_lo_a p0p15x4_hi_a

let p0p15x6_lo_v = v(rail) - v(gp0p15x6lo)
let p0p15x6_hi_v = v(rail) - v(gp0p15x6hi)
let p0p15x6_lo_a = @ip0p15x6lo[dc]
let p0p15x6_hi_a = @ip0p15x6hi[dc]
let p0p15x6_copy = i(vp0p15x6copy) / p0p15x6_lo_a
print p0p15x6_lo_v p0p15x6_hi_v p0p15x6_lo_a p0p15x6_hi_a p0p15x6_copy

let p0p15x14_lo_v = v(rail) - v(gp0p15x14lo)
let p0p15x14_hi_v = v(rail) - v(gp0p15x14hi)
let p0p15x14_lo_a = @ip0p15x14lo[dc]
let p0p15x14_hi_a = @ip0p15x14hi[dc]
print p0p15x14_lo_v p0p15x14_hi_v p0p15x14_lo_a p0p15x14_hi_a

quit 0
.endc
.end
