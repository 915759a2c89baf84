* Distortion transient of section 4, shared by the thd and thd576 benches

* The deck sets fin, settling, periods and steps (time steps in one period of the 9th harmonic) and
* includes this file after xschem/tune_search.ctl, so that the transient runs at the tuned VC.

* Set the step and window in the netlist, because ngspice puts a vector into a command with six digits
* only, and the window must hold whole periods
.tran {1/(9*fin*steps)} {(settling + periods)/fin} {settling/fin} {1/(9*fin*steps)}
.csparam thd_fin = {fin}
.csparam thd_settling = {settling}
.csparam thd_periods = {periods}
.csparam thd_steps = {steps}

.control
setplot $tune_store
let fin_hz = thd_fin
let settling = thd_settling
let periods = thd_periods
let steps = thd_steps
let tuned = tune_ok

* Run no transient when the search found no -90 degree point, since the VC is then not tuned
if tuned eq 1

* Run on KLU, which the search leaves off, without the initial solution in the log
  option klu
  option noinit
  run

* Write the measured periods of the differential output on the step grid
  let vd = v(outp) - v(outn)
  linearize vd
  wrdata thd_wave.txt vd
else
  echo "thd: the VC search found no -90 degree point, so no transient was run"
end

* Write the conditions for the post script last, so that a run stopped in the transient leaves none
setplot $tune_store
print fin_hz settling periods steps tuned > thd_window.txt
quit
.endc
