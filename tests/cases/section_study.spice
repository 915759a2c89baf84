* Section 4 study deck: two Sallen-Key halves with kit strings and kit capacitors, behavioural buffers
* The test replaces the lines marked "set by the test" and includes the string netlist.

* set by the test
.param f0_target=1260706.3
.param unit_um=25.8 fraction_um=8.14 whole=6
.param a0=3000 fu=60e6 ro=8e3
.param cx=1e-21 cy=1e-21 cout=1e-21 cxo=1e-21
* end of the lines set by the test

.param vd=1m cm=0.8

* Behavioural buffer: one pole at fu/a0, unity feedback from OUT, output resistance ro
.subckt study_buffer in out
Egain drive 0 in out {a0}
Rpole drive pole 1k
Cpole pole 0 {a0/(2*3.141592654*fu*1k)}
Ecopy copy 0 pole 0 1
Rout copy out {ro}
.ends

* One half: Ra from IN to X, Rb from X to Y, C1 from X to OUT, C2 from Y to ground, and the section's
* wiring at X, Y and OUT, the halves' couplings counted twice for the differential drive
.subckt study_half in y out vc
Xra in x vc 0 triode_string_medium
Xrb x y vc 0 triode_string_medium
Xc1 x out cap_cmim w={unit_um*1u} l={unit_um*1u} m={whole}
Xc1f x out cap_cmim w={unit_um*1u} l={fraction_um*1u}
Xc2 y 0 cap_cmim w={unit_um*1u} l={unit_um*1u}
Xbuf y out study_buffer
Cx x 0 {cx}
Cy y 0 {cy}
Cout out 0 {cout}
Cxo x out {cxo}
.ends

VP inp 0 dc {cm} ac {vd/2}
VN inn 0 dc {cm} ac {-vd/2}
VC vc 0 2.5
Xp inp yp outp vc study_half
Xn inn yn outn vc study_half

.control
set noaskquit

* set by the test
let low = 1.8
let high = 3.2
let target = 1260706.3
* end of the lines set by the test

* bisect on VC until f0 of the P half at Y is on target
repeat 24
  let middle = (low + high)/2
  alter VC dc = $&middle
  ac dec 200 100k 10meg
  let phase_p = 180*cph(v(yp)/v(inp))/pi
  meas ac f90 when phase_p=-90
  if f90 > target
    let high = middle
  else
    let low = middle
  end
  destroy all
end

* read f0 and Q at Y for each half and the difference
let vc_tuned = (low + high)/2
alter VC dc = $&vc_tuned
ac dec 400 1k 10meg
let hp = v(yp)/v(inp)
let hn = v(yn)/v(inn)
let hd = (v(yp)-v(yn))/(v(inp)-v(inn))
let phase_p = 180*cph(hp)/pi
let phase_n = 180*cph(hn)/pi
let phase_d = 180*cph(hd)/pi
let gain_p = mag(hp)/mag(hp[0])
let gain_n = mag(hn)/mag(hn[0])
let gain_d = mag(hd)/mag(hd[0])
meas ac f0_p when phase_p=-90
meas ac f0_n when phase_n=-90
meas ac f0_d when phase_d=-90
meas ac q_p find gain_p at=f0_p
meas ac q_n find gain_n at=f0_n
meas ac q_d find gain_d at=f0_d
print vc_tuned
quit
.endc
.end
