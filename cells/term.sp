* Input termination, 50 Ohm per leg to the centre tap
.subckt term inp inn vcm

* legs
* 50 Ohm at tt, length taken from the model
xlegp inp vcm sky130_fd_pr__res_generic_po w=8 l=8.24
* matches xlegp
xlegn inn vcm sky130_fd_pr__res_generic_po w=8 l=8.24
.ends term
