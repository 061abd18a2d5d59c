* weak inversion of sg13_lv_nmos, sg13_lv_pmos and sg13_hv_nmos for the hand model, at two currents a decade apart
* every device has its drain held 0.3 V beyond its gate instead of tied to it, because a plain diode at
* ff_hot sits within one or two UT of zero and leaves saturation, which bends the fitted slope.
* the nmos mirror devices are measured at their own width, since at W = 0.15 um their drain dependence
* drops to a third. a copy with its drain at the rail gives that dependence, except at picoamperes,
* where junction and gate leakage at 1.2 V swamp it. the thick-oxide copy of Mc keeps its drain there too,
* because its junction is far smaller than its channel current at 1 pA.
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

* nmos 0.35/3 um: Md
In0p35x3lo 0 dn0p35x3lo 2n
Vn0p35x3lo dn0p35x3lo gn0p35x3lo {offset}
Xn0p35x3lo dn0p35x3lo gn0p35x3lo 0 0 sg13_lv_nmos w=0.35u l=3u ng=1
In0p35x3hi 0 dn0p35x3hi 20n
Vn0p35x3hi dn0p35x3hi gn0p35x3hi {offset}
Xn0p35x3hi dn0p35x3hi gn0p35x3hi 0 0 sg13_lv_nmos w=0.35u l=3u ng=1
Vn0p35x3copy rail cn0p35x3 0
Xn0p35x3copy cn0p35x3 gn0p35x3lo 0 0 sg13_lv_nmos w=0.35u l=3u ng=1

* nmos 1.4/3 um: M2
In1p4x3lo 0 dn1p4x3lo 12n
Vn1p4x3lo dn1p4x3lo gn1p4x3lo {offset}
Xn1p4x3lo dn1p4x3lo gn1p4x3lo 0 0 sg13_lv_nmos w=1.4u l=3u ng=1
In1p4x3hi 0 dn1p4x3hi 120n
Vn1p4x3hi dn1p4x3hi gn1p4x3hi {offset}
Xn1p4x3hi dn1p4x3hi gn1p4x3hi 0 0 sg13_lv_nmos w=1.4u l=3u ng=1
Vn1p4x3copy rail cn1p4x3 0
Xn1p4x3copy cn1p4x3 gn1p4x3lo 0 0 sg13_lv_nmos w=1.4u l=3u ng=1

* nmos 0.3/8 um: M10 and its copy in the stub, and M8
In0p3x8lo 0 dn0p3x8lo 2n
Vn0p3x8lo dn0p3x8lo gn0p3x8lo {offset}
Xn0p3x8lo dn0p3x8lo gn0p3x8lo 0 0 sg13_lv_nmos w=0.3u l=8u ng=1
In0p3x8hi 0 dn0p3x8hi 20n
Vn0p3x8hi dn0p3x8hi gn0p3x8hi {offset}
Xn0p3x8hi dn0p3x8hi gn0p3x8hi 0 0 sg13_lv_nmos w=0.3u l=8u ng=1
Vn0p3x8copy rail cn0p3x8 0
Xn0p3x8copy cn0p3x8 gn0p3x8lo 0 0 sg13_lv_nmos w=0.3u l=8u ng=1

* nmos 0.6/12 um in three repeats: M0
In0p6x12lo 0 dn0p6x12lo 4n
Vn0p6x12lo dn0p6x12lo gn0p6x12lo {offset}
Xn0p6x12lo_1 dn0p6x12lo gn0p6x12lo sn0p6x12lo1 0 sg13_lv_nmos w=0.6u l=4u ng=1
Xn0p6x12lo_2 sn0p6x12lo1 gn0p6x12lo sn0p6x12lo2 0 sg13_lv_nmos w=0.6u l=4u ng=1
Xn0p6x12lo_3 sn0p6x12lo2 gn0p6x12lo 0 0 sg13_lv_nmos w=0.6u l=4u ng=1
In0p6x12hi 0 dn0p6x12hi 40n
Vn0p6x12hi dn0p6x12hi gn0p6x12hi {offset}
Xn0p6x12hi_1 dn0p6x12hi gn0p6x12hi sn0p6x12hi1 0 sg13_lv_nmos w=0.6u l=4u ng=1
Xn0p6x12hi_2 sn0p6x12hi1 gn0p6x12hi sn0p6x12hi2 0 sg13_lv_nmos w=0.6u l=4u ng=1
Xn0p6x12hi_3 sn0p6x12hi2 gn0p6x12hi 0 0 sg13_lv_nmos w=0.6u l=4u ng=1
Vn0p6x12copy rail cn0p6x12 0
Xn0p6x12copy_1 cn0p6x12 gn0p6x12lo sn0p6x12copy1 0 sg13_lv_nmos w=0.6u l=4u ng=1
Xn0p6x12copy_2 sn0p6x12copy1 gn0p6x12lo sn0p6x12copy2 0 sg13_lv_nmos w=0.6u l=4u ng=1
Xn0p6x12copy_3 sn0p6x12copy2 gn0p6x12lo 0 0 sg13_lv_nmos w=0.6u l=4u ng=1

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

* pmos 0.15/6 um: M11 and its copy in the stub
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

* pmos 0.3/28 um: M5 and M6 doubled in both sides by the seed
Ip0p3x28lo dp0p3x28lo 0 1p
Vp0p3x28lo gp0p3x28lo dp0p3x28lo {offset}
Xp0p3x28lo dp0p3x28lo gp0p3x28lo rail rail sg13_lv_pmos w=0.3u l=28u ng=1
Ip0p3x28hi dp0p3x28hi 0 10p
Vp0p3x28hi gp0p3x28hi dp0p3x28hi {offset}
Xp0p3x28hi dp0p3x28hi gp0p3x28hi rail rail sg13_lv_pmos w=0.3u l=28u ng=1

* thick-oxide nmos 1.2/2 um: Mf
Ih1p2x2lo 0 dh1p2x2lo 1p
Vh1p2x2lo dh1p2x2lo gh1p2x2lo {offset}
Xh1p2x2lo dh1p2x2lo gh1p2x2lo 0 0 sg13_hv_nmos w=1.2u l=2u ng=1
Ih1p2x2hi 0 dh1p2x2hi 10p
Vh1p2x2hi dh1p2x2hi gh1p2x2hi {offset}
Xh1p2x2hi dh1p2x2hi gh1p2x2hi 0 0 sg13_hv_nmos w=1.2u l=2u ng=1

* thick-oxide nmos 0.3/4 um: Mc
Ih0p3x4lo 0 dh0p3x4lo 1p
Vh0p3x4lo dh0p3x4lo gh0p3x4lo {offset}
Xh0p3x4lo dh0p3x4lo gh0p3x4lo 0 0 sg13_hv_nmos w=0.3u l=4u ng=1
Ih0p3x4hi 0 dh0p3x4hi 10p
Vh0p3x4hi dh0p3x4hi gh0p3x4hi {offset}
Xh0p3x4hi dh0p3x4hi gh0p3x4hi 0 0 sg13_hv_nmos w=0.3u l=4u ng=1
Vh0p3x4copy rail ch0p3x4 0
Xh0p3x4copy ch0p3x4 gh0p3x4lo 0 0 sg13_hv_nmos w=0.3u l=4u ng=1

* thick-oxide nmos 0.6/8 um: Mc doubled in both sides by the seed
Ih0p6x8lo 0 dh0p6x8lo 1p
Vh0p6x8lo dh0p6x8lo gh0p6x8lo {offset}
Xh0p6x8lo dh0p6x8lo gh0p6x8lo 0 0 sg13_hv_nmos w=0.6u l=8u ng=1
Ih0p6x8hi 0 dh0p6x8hi 10p
Vh0p6x8hi dh0p6x8hi gh0p6x8hi {offset}
Xh0p6x8hi dh0p6x8hi gh0p6x8hi 0 0 sg13_hv_nmos w=0.6u l=8u ng=1
Vh0p6x8copy rail ch0p6x8 0
Xh0p6x8copy ch0p6x8 gh0p6x8lo 0 0 sg13_hv_nmos w=0.6u l=8u ng=1

.control
op
let offset_v = v(dn0p3x8lo) - v(gn0p3x8lo)
let copy_v = v(rail)
print offset_v copy_v

let n0p15x0p3_lo_v = v(gn0p15x0p3lo)
let n0p15x0p3_hi_v = v(gn0p15x0p3hi)
let n0p15x0p3_lo_a = @in0p15x0p3lo[dc]
let n0p15x0p3_hi_a = @in0p15x0p3hi[dc]
let n0p15x0p3_copy = i(vn0p15x0p3copy) / n0p15x0p3_lo_a
print n0p15x0p3_lo_v n0p15x0p3_hi_v n0p15x0p3_lo_a n0p15x0p3_hi_a n0p15x0p3_copy

let n0p35x3_lo_v = v(gn0p35x3lo)
let n0p35x3_hi_v = v(gn0p35x3hi)
let n0p35x3_lo_a = @in0p35x3lo[dc]
let n0p35x3_hi_a = @in0p35x3hi[dc]
let n0p35x3_copy = i(vn0p35x3copy) / n0p35x3_lo_a
print n0p35x3_lo_v n0p35x3_hi_v n0p35x3_lo_a n0p35x3_hi_a n0p35x3_copy

let n1p4x3_lo_v = v(gn1p4x3lo)
let n1p4x3_hi_v = v(gn1p4x3hi)
let n1p4x3_lo_a = @in1p4x3lo[dc]
let n1p4x3_hi_a = @in1p4x3hi[dc]
let n1p4x3_copy = i(vn1p4x3copy) / n1p4x3_lo_a
print n1p4x3_lo_v n1p4x3_hi_v n1p4x3_lo_a n1p4x3_hi_a n1p4x3_copy

let n0p3x8_lo_v = v(gn0p3x8lo)
let n0p3x8_hi_v = v(gn0p3x8hi)
let n0p3x8_lo_a = @in0p3x8lo[dc]
let n0p3x8_hi_a = @in0p3x8hi[dc]
let n0p3x8_copy = i(vn0p3x8copy) / n0p3x8_lo_a
print n0p3x8_lo_v n0p3x8_hi_v n0p3x8_lo_a n0p3x8_hi_a n0p3x8_copy

let n0p6x12_lo_v = v(gn0p6x12lo)
let n0p6x12_hi_v = v(gn0p6x12hi)
let n0p6x12_lo_a = @in0p6x12lo[dc]
let n0p6x12_hi_a = @in0p6x12hi[dc]
let n0p6x12_copy = i(vn0p6x12copy) / n0p6x12_lo_a
print n0p6x12_lo_v n0p6x12_hi_v n0p6x12_lo_a n0p6x12_hi_a n0p6x12_copy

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

let p0p3x28_lo_v = v(rail) - v(gp0p3x28lo)
let p0p3x28_hi_v = v(rail) - v(gp0p3x28hi)
let p0p3x28_lo_a = @ip0p3x28lo[dc]
let p0p3x28_hi_a = @ip0p3x28hi[dc]
print p0p3x28_lo_v p0p3x28_hi_v p0p3x28_lo_a p0p3x28_hi_a

let h1p2x2_lo_v = v(gh1p2x2lo)
let h1p2x2_hi_v = v(gh1p2x2hi)
let h1p2x2_lo_a = @ih1p2x2lo[dc]
let h1p2x2_hi_a = @ih1p2x2hi[dc]
print h1p2x2_lo_v h1p2x2_hi_v h1p2x2_lo_a h1p2x2_hi_a

let h0p3x4_lo_v = v(gh0p3x4lo)
let h0p3x4_hi_v = v(gh0p3x4hi)
let h0p3x4_lo_a = @ih0p3x4lo[dc]
let h0p3x4_hi_a = @ih0p3x4hi[dc]
let h0p3x4_copy = i(vh0p3x4copy) / h0p3x4_lo_a
print h0p3x4_lo_v h0p3x4_hi_v h0p3x4_lo_a h0p3x4_hi_a h0p3x4_copy


let h0p6x8_lo_v = v(gh0p6x8lo)
let h0p6x8_hi_v = v(gh0p6x8hi)
let h0p6x8_lo_a = @ih0p6x8lo[dc]
let h0p6x8_hi_a = @ih0p6x8hi[dc]
let h0p6x8_copy = i(vh0p6x8copy) / h0p6x8_lo_a
print h0p6x8_lo_v h0p6x8_hi_v h0p6x8_lo_a h0p6x8_hi_a h0p6x8_copy
quit 0
.endc
.end
