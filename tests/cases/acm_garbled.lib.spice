* a model file cut and mixed up in transfer
.lib tt
.subckt sky130_fd_pr__nfet_01v8_lvt d g s b
Msky130 d g s b nlowvt_model l = {l} w =
+ 0.0 3.4e-9 garbled text where the model cards were
.ends
.endl tt
