* caparray_ratio: C5/C2, C1/C2 and C3/C4 of each side from the current through each capacitor

.param rs=50

* array behind 50 ohm on every plate
.subckt fixture st1p sb1p st2p sb2p st3p sb3p st4p sb4p st5p sb5p st1n sb1n st2n sb2n st3n sb3n st4n sb4n st5n sb5n
Rt1p st1p t1p {rs}
Rb1p sb1p b1p {rs}
Rt2p st2p t2p {rs}
Rb2p sb2p b2p {rs}
Rt3p st3p t3p {rs}
Rb3p sb3p b3p {rs}
Rt4p st4p t4p {rs}
Rb4p sb4p b4p {rs}
Rt5p st5p t5p {rs}
Rb5p sb5p b5p {rs}
Rt1n st1n t1n {rs}
Rb1n sb1n b1n {rs}
Rt2n st2n t2n {rs}
Rb2n sb2n b2n {rs}
Rt3n st3n t3n {rs}
Rb3n sb3n b3n {rs}
Rt4n st4n t4n {rs}
Rb4n sb4n b4n {rs}
Rt5n st5n t5n {rs}
Rb5n sb5n b5n {rs}
Xdut t1p b1p t2p b2p t3p b3p t4p b4p t5p b5p t1n b1n t2n b2n t3n b3n t4n b4n t5n b5n 0 caparray
.ends

* one copy per capacitor: its bottom plate driven, its top plate sensed, every other plate at AC ground
Xc1p s1p drive vcmi vcm vcmi vcm vcmi vcm vcmi vcm vcmi vcm vcmi vcm vcmi vcm vcmi vcm vcmi vcm fixture
Vs1p s1p vcmi 0
Xc2p vcmi vcm s2p drive vcmi vcm vcmi vcm vcmi vcm vcmi vcm vcmi vcm vcmi vcm vcmi vcm vcmi vcm fixture
Vs2p s2p vcmi 0
Xc3p vcmi vcm vcmi vcm s3p drive vcmi vcm vcmi vcm vcmi vcm vcmi vcm vcmi vcm vcmi vcm vcmi vcm fixture
Vs3p s3p vcmi 0
Xc4p vcmi vcm vcmi vcm vcmi vcm s4p drive vcmi vcm vcmi vcm vcmi vcm vcmi vcm vcmi vcm vcmi vcm fixture
Vs4p s4p vcmi 0
Xc5p vcmi vcm vcmi vcm vcmi vcm vcmi vcm s5p drive vcmi vcm vcmi vcm vcmi vcm vcmi vcm vcmi vcm fixture
Vs5p s5p vcmi 0
Xc1n vcmi vcm vcmi vcm vcmi vcm vcmi vcm vcmi vcm s1n drive vcmi vcm vcmi vcm vcmi vcm vcmi vcm fixture
Vs1n s1n vcmi 0
Xc2n vcmi vcm vcmi vcm vcmi vcm vcmi vcm vcmi vcm vcmi vcm s2n drive vcmi vcm vcmi vcm vcmi vcm fixture
Vs2n s2n vcmi 0
Xc3n vcmi vcm vcmi vcm vcmi vcm vcmi vcm vcmi vcm vcmi vcm vcmi vcm s3n drive vcmi vcm vcmi vcm fixture
Vs3n s3n vcmi 0
Xc4n vcmi vcm vcmi vcm vcmi vcm vcmi vcm vcmi vcm vcmi vcm vcmi vcm vcmi vcm s4n drive vcmi vcm fixture
Vs4n s4n vcmi 0
Xc5n vcmi vcm vcmi vcm vcmi vcm vcmi vcm vcmi vcm vcmi vcm vcmi vcm vcmi vcm vcmi vcm s5n drive fixture
Vs5n s5n vcmi 0

Vcm vcm 0 {vcm}
Vdrive drive 0 dc {vcm} ac 1
Vcmi vcmi 0 0.3

.control
set num_threads=1
ac lin 1 10k 10k
let w = 2 * pi * real(frequency)
let c1p = abs(imag(i(vs1p) / (v(xc1p.b1p) - v(xc1p.t1p)))) / w
let c2p = abs(imag(i(vs2p) / (v(xc2p.b2p) - v(xc2p.t2p)))) / w
let c3p = abs(imag(i(vs3p) / (v(xc3p.b3p) - v(xc3p.t3p)))) / w
let c4p = abs(imag(i(vs4p) / (v(xc4p.b4p) - v(xc4p.t4p)))) / w
let c5p = abs(imag(i(vs5p) / (v(xc5p.b5p) - v(xc5p.t5p)))) / w
let c1n = abs(imag(i(vs1n) / (v(xc1n.b1n) - v(xc1n.t1n)))) / w
let c2n = abs(imag(i(vs2n) / (v(xc2n.b2n) - v(xc2n.t2n)))) / w
let c3n = abs(imag(i(vs3n) / (v(xc3n.b3n) - v(xc3n.t3n)))) / w
let c4n = abs(imag(i(vs4n) / (v(xc4n.b4n) - v(xc4n.t4n)))) / w
let c5n = abs(imag(i(vs5n) / (v(xc5n.b5n) - v(xc5n.t5n)))) / w

let c1p_ff = c1p * 1e15
let c2p_ff = c2p * 1e15
let c3p_ff = c3p * 1e15
let c4p_ff = c4p * 1e15
let c5p_ff = c5p * 1e15
let c1n_ff = c1n * 1e15
let c2n_ff = c2n * 1e15
let c3n_ff = c3n * 1e15
let c4n_ff = c4n * 1e15
let c5n_ff = c5n * 1e15
print c1p_ff c2p_ff c3p_ff c4p_ff c5p_ff
print c1n_ff c2n_ff c3n_ff c4n_ff c5n_ff

* errors against 1/2, 1 and 1
let c5_c2_p_pct = (2 * c5p / c2p - 1) * 100
let c1_c2_p_pct = (c1p / c2p - 1) * 100
let c3_c4_p_pct = (c3p / c4p - 1) * 100
let c5_c2_n_pct = (2 * c5n / c2n - 1) * 100
let c1_c2_n_pct = (c1n / c2n - 1) * 100
let c3_c4_n_pct = (c3n / c4n - 1) * 100
print c5_c2_p_pct c1_c2_p_pct c3_c4_p_pct
print c5_c2_n_pct c1_c2_n_pct c3_c4_n_pct

let ratio_error_pct = abs(c5_c2_p_pct)
if abs(c1_c2_p_pct) gt ratio_error_pct
  let ratio_error_pct = abs(c1_c2_p_pct)
end
if abs(c3_c4_p_pct) gt ratio_error_pct
  let ratio_error_pct = abs(c3_c4_p_pct)
end
if abs(c5_c2_n_pct) gt ratio_error_pct
  let ratio_error_pct = abs(c5_c2_n_pct)
end
if abs(c1_c2_n_pct) gt ratio_error_pct
  let ratio_error_pct = abs(c1_c2_n_pct)
end
if abs(c3_c4_n_pct) gt ratio_error_pct
  let ratio_error_pct = abs(c3_c4_n_pct)
end
print ratio_error_pct
.endc
