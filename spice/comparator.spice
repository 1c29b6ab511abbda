* ============================================================================
* comparator.spice    preamp, StrongARM, hold latch and top-plate switches
* ============================================================================

.subckt comparator plate_a plate_b vcm top_a top_b preamp_on strobe decision bias_p vdd vss

* ---------------------------------------------------------------- top-plate switches
Xtop_a   plate_a vcm top_a vdd vss  transmission_gate
Xtop_b   plate_b vcm top_b vdd vss  transmission_gate

* ---------------------------------------------------------------- preamplifier
* The latch's decided output shorts the preamp outputs until the strobe falls.
* Each bit cycle then starts from zero, so the slow preamp carries no memory
* of the last residual into the next decision.
Xpreamp  plate_a plate_b preamp_on decided bias_p pre_p pre_n vdd vss  preamp

* While the plates sit at vcm the input pair is nearly off at ss and -40 C,
* so top_b also holds the outputs together until B's top plate opens.
XMclear_sample  pre_p top_b pre_n vss  sg13_lv_nmos w=1u l=0.13u ng=1 m=1

* ---------------------------------------------------------------- latch and hold
Xlatch   pre_p pre_n strobe set_n reset_n decided vdd vss  strongarm_latch
Xhold    set_n reset_n decision decision_b vdd vss  sr_latch

.ends comparator
