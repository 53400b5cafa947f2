magic
tech sky130A
magscale 1 2
timestamp 0
<< metal1 >>
rect 0 0 200 100
<< metal2 >>
rect -40 20 60 80
<< labels >>
rlabel metal1 0 0 200 100 0 VSS
port 1 nsew ground bidirectional
<< end >>
