* operating-point settings and the false-state check of the reference's testbenches
* a failed operating point must stop the run: ngspice's last fallback, a 10 us transient,
* ends far from DC in a cell whose nodes charge for seconds
* a state is false where VDD does not source the current, the VDD and VSS currents differ by
* more than 1 % of it, or VO, VP, VX or VREF lies outside the rails
.control
optran 1 1 1 0 10u 0
define falsestate(supply, sink, top, vo, vp, vx, vref) (supply le 0) + (abs(supply - sink) gt 0.01 * supply) + (vo le 0) + (vo ge top) + (vp le 0) + (vp ge top) + (vx le 0) + (vx ge top) + (vref le 0) + (vref ge top)
.endc
