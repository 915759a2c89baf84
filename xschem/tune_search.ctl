* VC search of section 4, shared by the tune, thd, thd576 and noise benches
*
* Include this file in a testbench, outside its .control block and before it, so that the search runs
* first and the deck's own .control block then runs at the tuned VC. The deck provides:
* - the section as xdut, with its port nets named inp inn outp outn vc ibias_p ibias_n vdd, and VSS on 0
* - Vinp and Vinn on inp and inn, each dc {cm} with ac 0.5 and ac 0.5 180, and Vc on vc
* - the parameters f0_target and q_target (prototype/section4.spice) and vc_<corner>
*   (prototype/tune_start.spice), and the node sets of prototype/op_start.spice, from an .include of each
*
* The search reads f0 as the -90 degree point of V(Y)/V(IN) of the difference,
* (V(YP) - V(YN))/(V(INP) - V(INN)), and of each half, V(YP)/V(INP) and V(YN)/V(INN), never at the
* output, whose buffer phase would put the pole high (design review R5). Q is the gain there over
* the gain at 1 kHz, read once at the sizing's VC, since no DC current flows in the strings. The search
* tunes the difference, and reports the worst magnitude of the halves and the difference.
*
* A deck sees its temperature and not its process. The search starts from the sizing's typical VC for
* the deck's temperature (the cold set below 50 degC, the hot set from 50 degC, as the bias feed
* switches) and then goes to the sizing's fast VC if f0 is high there, or its slow VC if f0 is low,
* which brackets the target at the sizing's corners. Then come secant steps, at most four AC steps in all,
* each over the same narrow sweep around the target, kept inside the bracket once there is one and
* never above 3.3 V. A step whose sweep holds no -90 degree point is read again on a coarse sweep ten
* times wider, for the secant alone, and gives only its direction if that holds none either.
* The run reports the step nearest the target. If no step had a -90 degree point, it prints
* f0_error_pct and q_error_pct as failed, never as a pass (design review R9).
*
* Each AC step solves an operating point again. It does not depend on VC, since no DC current flows in
* the strings, but from zero ngspice needs gmin stepping (about 1,000 iterations) to find it (design
* review R16). So the deck includes the node sets of prototype/op_start.spice, the section's typical
* operating point, from which every operating point takes about a dozen iterations at any corner.
*
* Printed: vc (the VC used), f0_error_pct and q_error_pct (worst magnitude), the signed errors
* f0_err_p_pct, f0_err_n_pct, f0_err_d_pct, q_err_p_pct, q_err_n_pct and q_err_d_pct, f0_start_pct
* (the difference at the sizing's VC), tune_steps, and for each step tune_step_vc and tune_step_pct
* (the difference's error in %, or the end of the sweep for f0 outside it). A bench that includes this
* file lists in its may_fail the names that can print as failed: f0_error_pct, q_error_pct, the six
* signed errors and f0_start_pct.
*
* On return the plot named by $tune_store is current and holds tune_vc, tune_fd (the difference's f0
* at tune_vc) and tune_ok (1 if the search found a -90 degree point, 0 if not). Vc stays at tune_vc,
* and the matrix solver is ngspice's default again (sparse),
* since ngspice 45 refuses a noise analysis under KLU; a deck that wants KLU after the search sets it.
* The variables tune_ppd, tune_fstart and tune_fstop give the sweep, for a deck's own steps.

* Targets and the sizing's VC, as vectors for the control block
.csparam tune_f0_target = {f0_target}
.csparam tune_q_target = {q_target}
.csparam tune_vc_typ_cold = {vc_typ_cold}
.csparam tune_vc_fast_cold = {vc_fast_cold}
.csparam tune_vc_slow_cold = {vc_slow_cold}
.csparam tune_vc_typ_hot = {vc_typ_hot}
.csparam tune_vc_fast_hot = {vc_fast_hot}
.csparam tune_vc_slow_hot = {vc_slow_hot}

.control
option numdgt=10

* The store plot keeps the search's vectors across the AC plots
setplot new
set tune_store = $curplot

* The sizing's VC for the deck's temperature (27 degC when the deck sets none)
let tune_temp = 27
if $?temp
  let tune_temp = $temp
end
if tune_temp lt 50
  let tune_vc_typ = tune_vc_typ_cold
  let tune_vc_fast = tune_vc_fast_cold
  let tune_vc_slow = tune_vc_slow_cold
else
  let tune_vc_typ = tune_vc_typ_hot
  let tune_vc_fast = tune_vc_fast_hot
  let tune_vc_slow = tune_vc_slow_hot
end

* The sweep: 200 points a decade from the target over 1.4 to the target times 1.4, which holds f0 at
* the typical VC at every corner. Its crossing is read within 0.002 % and its Q within 0.01 %.
set tune_ppd = 200
let tune_span = 1.4
let tune_fstart = tune_f0_target/tune_span
let tune_fstop = tune_f0_target*tune_span
set tune_fstart = $&tune_fstart
set tune_fstop = $&tune_fstop
let tune_wstart = tune_f0_target/10
let tune_wstop = tune_f0_target*10
set tune_wstart = $&tune_wstart
set tune_wstop = $&tune_wstop
let tune_vc_max = 3.3
let tune_vc_min = 0.5
let tune_tol = 1e-4

* KLU nearly halves the time of an operating point with the extracted buffers. The search ends on ngspice's
* default (sparse), since noise analysis refuses KLU.
option klu

* The gain at 1 kHz, against which Q is read
alter vc dc = tune_vc_typ
ac lin 1 1e3 1e3
let tune_g0p = mag(v(xdut.yp)/v(inp))
let tune_g0n = mag(v(xdut.yn)/v(inn))
let tune_g0d = mag((v(xdut.yp) - v(xdut.yn))/(v(inp) - v(inn)))
set tune_plot = $curplot
setplot $tune_store
let tune_g0p = {$tune_plot}.tune_g0p
let tune_g0n = {$tune_plot}.tune_g0n
let tune_g0d = {$tune_plot}.tune_g0d
destroy $tune_plot

* Each step's VC, whether each response had a -90 degree point (1) or lay above (2) or below (3) the
* sweep, its -90 degree point and Q, and the difference's signed error, at index 1 to 4
let tune_vcs = vector(5)*0
let tune_okp = vector(5)*0
let tune_okn = vector(5)*0
let tune_okd = vector(5)*0
let tune_f90p = vector(5)*0
let tune_f90n = vector(5)*0
let tune_f90d = vector(5)*0
let tune_qp = vector(5)*0
let tune_qn = vector(5)*0
let tune_qd = vector(5)*0
let tune_e = vector(5)*0
let tune_steps = 0
let tune_next = tune_vc_typ
let tune_go = 1

foreach tune_k 1 2 3 4
  setplot $tune_store
  if tune_go eq 0
    break
  end
  let tune_steps = tune_steps + 1
  alter vc dc = tune_next
  let tune_vcs[$tune_k] = @vc[dc]
  ac dec $tune_ppd $tune_fstart $tune_fstop
  set tune_plot = $curplot

* Read each response: the -90 degree point and the gain there, or the side of the sweep it lies on
  let tune_h_p = v(xdut.yp)/v(inp)
  let tune_h_n = v(xdut.yn)/v(inn)
  let tune_h_d = (v(xdut.yp) - v(xdut.yn))/(v(inp) - v(inn))
  let tune_last = length(frequency) - 1
  foreach tune_half p n d
    let tune_ph = 180/pi*cph(tune_h_{$tune_half})
    let tune_mag = mag(tune_h_{$tune_half})
    let tune_o = 1
    let tune_f = 0
    let tune_g = 0
    if tune_ph[tune_last] ge -90
      let tune_o = 2
    end
* ngspice's meas finds no crossing in the first interval of a sweep, so such a point counts as below it
    if tune_ph[1] le -90
      let tune_o = 3
    end
    if tune_o eq 1
      meas ac tune_f when tune_ph=-90
      meas ac tune_g find tune_mag at=tune_f
    end
    let tune_ok_{$tune_half} = tune_o
    let tune_f_{$tune_half} = tune_f
    let tune_g_{$tune_half} = tune_g
  end

* Keep the step in the store
  setplot $tune_store
  let tune_okp[$tune_k] = {$tune_plot}.tune_ok_p
  let tune_okn[$tune_k] = {$tune_plot}.tune_ok_n
  let tune_okd[$tune_k] = {$tune_plot}.tune_ok_d
  let tune_f90p[$tune_k] = {$tune_plot}.tune_f_p
  let tune_f90n[$tune_k] = {$tune_plot}.tune_f_n
  let tune_f90d[$tune_k] = {$tune_plot}.tune_f_d
  let tune_qp[$tune_k] = {$tune_plot}.tune_g_p/tune_g0p
  let tune_qn[$tune_k] = {$tune_plot}.tune_g_n/tune_g0n
  let tune_qd[$tune_k] = {$tune_plot}.tune_g_d/tune_g0d
  destroy $tune_plot

* The difference's error, or for a response outside the sweep, the bound that the sweep's end gives
  if tune_okd[$tune_k] eq 1
    let tune_e[$tune_k] = tune_f90d[$tune_k]/tune_f0_target - 1
  end
  if tune_okd[$tune_k] eq 2
    let tune_e[$tune_k] = tune_span - 1
  end
  if tune_okd[$tune_k] eq 3
    let tune_e[$tune_k] = 1/tune_span - 1
  end

* Locate a difference outside the sweep on a coarse sweep ten times wider, so that the secant has a
* reading and not only a bound. Only a design far from its sizing (the L-doubled strings) gets here.
  if tune_okd[$tune_k] ne 1
    ac dec 20 $tune_wstart $tune_wstop
    set tune_plot = $curplot
    let tune_ph = 180/pi*cph((v(xdut.yp) - v(xdut.yn))/(v(inp) - v(inn)))
    let tune_last = length(frequency) - 1
    let tune_fw = 0
    if (tune_ph[1] gt -90) and (tune_ph[tune_last] lt -90)
      meas ac tune_fw when tune_ph=-90
    end
    let tune_wide = tune_fw
    setplot $tune_store
    let tune_wide = {$tune_plot}.tune_wide
    destroy $tune_plot
    if tune_wide gt 0
      let tune_e[$tune_k] = tune_wide/tune_f0_target - 1
    end
  end
  let tune_step_vc = tune_vcs[$tune_k]
  let tune_step_pct = 100*tune_e[$tune_k]
  print tune_step_vc tune_step_pct

* Stop on target, or choose the next VC
  if (tune_okd[$tune_k] eq 1) and (abs(tune_e[$tune_k]) lt tune_tol)
    let tune_go = 0
  end
  if (tune_go eq 1) and ($tune_k eq 1)
    if tune_e[1] gt 0
      let tune_next = tune_vc_fast
    else
      let tune_next = tune_vc_slow
    end
  end
  if (tune_go eq 1) and ($tune_k gt 1)

* the nearest steps on each side of the target (the bracket), and the two nearest steps of all
    let tune_lo = 0
    let tune_hi = 0
    let tune_a = 0
    let tune_b = 0
    foreach tune_j 1 2 3 4
      if $tune_j le $tune_k
        if tune_e[$tune_j] lt 0
          if tune_lo eq 0
            let tune_lo = $tune_j
          else
            if tune_e[$tune_j] gt tune_e[tune_lo]
              let tune_lo = $tune_j
            end
          end
        else
          if tune_hi eq 0
            let tune_hi = $tune_j
          else
            if tune_e[$tune_j] lt tune_e[tune_hi]
              let tune_hi = $tune_j
            end
          end
        end
        if tune_a eq 0
          let tune_a = $tune_j
        else
          if abs(tune_e[$tune_j]) lt abs(tune_e[tune_a])
            let tune_b = tune_a
            let tune_a = $tune_j
          else
            if tune_b eq 0
              let tune_b = $tune_j
            else
              if abs(tune_e[$tune_j]) lt abs(tune_e[tune_b])
                let tune_b = $tune_j
              end
            end
          end
        end
      end
    end

* secant through the two nearest steps, or false position on the bracket when the secant leaves it
    let tune_de = tune_e[tune_a] - tune_e[tune_b]
    if abs(tune_de) lt 1e-9

* two steps alike (both outside the sweep on one side, or a VC that moves nothing): go 0.4 V on
      if tune_e[tune_a] lt 0
        let tune_next = tune_vcs[$tune_k] + 0.4
      else
        let tune_next = tune_vcs[$tune_k] - 0.4
      end
    else
      let tune_next = tune_vcs[tune_a] - tune_e[tune_a]*(tune_vcs[tune_a] - tune_vcs[tune_b])/tune_de
    end
    if (tune_go eq 1) and (tune_lo gt 0) and (tune_hi gt 0)
      let tune_vlo = tune_vcs[tune_lo]
      let tune_vhi = tune_vcs[tune_hi]
      let tune_inside = (tune_next - tune_vlo)*(tune_next - tune_vhi)
      if tune_inside ge 0
        let tune_next = tune_vlo - tune_e[tune_lo]*(tune_vhi - tune_vlo)/(tune_e[tune_hi] - tune_e[tune_lo])
      end
    end

* never above 3.3 V, nor far below the window; a step that would repeat the last one ends the search
    if tune_next gt tune_vc_max
      let tune_next = tune_vc_max
    end
    if tune_next lt tune_vc_min
      let tune_next = tune_vc_min
    end
    if abs(tune_next - tune_vcs[$tune_k]) lt 1e-5
      let tune_go = 0
    end
  end
end

* Report the step nearest the target among those with a -90 degree point of the difference
setplot $tune_store
let tune_best = 0
foreach tune_j 1 2 3 4
  if $tune_j le tune_steps
    if tune_okd[$tune_j] eq 1
      if tune_best eq 0
        let tune_best = $tune_j
      else
        if abs(tune_e[$tune_j]) lt abs(tune_e[tune_best])
          let tune_best = $tune_j
        end
      end
    end
  end
end
let tune_ok = tune_best gt 0
if tune_ok eq 0
  let tune_best = tune_steps
end
let tune_vc = tune_vcs[tune_best]
let tune_fd = tune_f90d[tune_best]
alter vc dc = tune_vc
option sparse
let vc = tune_vc
print vc
print tune_steps
if tune_okd[1] eq 1
  let f0_start_pct = 100*tune_e[1]
  print f0_start_pct
else
  echo "f0_start_pct = failed"
end

* Signed errors of each half and the difference, and the worst magnitude
let tune_fmax = 0
let tune_qmax = 0
let tune_all = 1
foreach tune_half p n d
  let tune_o = tune_ok{$tune_half}[tune_best]
  if tune_o eq 1
    let f0_err_{$tune_half}_pct = 100*(tune_f90{$tune_half}[tune_best]/tune_f0_target - 1)
    let q_err_{$tune_half}_pct = 100*(tune_q{$tune_half}[tune_best]/tune_q_target - 1)
    print f0_err_{$tune_half}_pct q_err_{$tune_half}_pct
    let tune_fmax = (tune_fmax + abs(f0_err_{$tune_half}_pct) + abs(tune_fmax - abs(f0_err_{$tune_half}_pct)))/2
    let tune_qmax = (tune_qmax + abs(q_err_{$tune_half}_pct) + abs(tune_qmax - abs(q_err_{$tune_half}_pct)))/2
  else
    let tune_all = 0
    echo "f0_err_{$tune_half}_pct = failed"
    echo "q_err_{$tune_half}_pct = failed"
  end
end
if tune_all eq 1
  let f0_error_pct = tune_fmax
  let q_error_pct = tune_qmax
  print f0_error_pct q_error_pct
else
  echo "f0_error_pct = failed"
  echo "q_error_pct = failed"
end
.endc
