cmp_trim residual input offset after auto-zero, by successive decisions on VTRIM

* supply, and the logic pins through 1 kohm with 8 ns edges
VSUP vsup 0 {vdd}
RSUP vsup vdd 10
VEN enx 0 {vdd}
REN enx en 1k
VAZ azx 0 PWL(0 {vdd} 1u {vdd} 1.008u 0 4u 0 4.008u {vdd} 12u {vdd} 12.008u 0)
RAZ azx az 1k
VSTROBE strobex 0 PWL(0 0 20u 0 20.008u {vdd} 21u {vdd} 21.008u 0)
RSTROBE strobex strobe 1k

* VREF as the reference gives it: 500 mV behind R3 with the 29 pF filter and the wire
VREFX vrefx 0 0.5
RVREF vrefx vref 720k
CVREF vref 0 29p
CWREF vref 0 60f

* tester on VTRIM
VTRIMX vtrimx 0 0.5
RTRIM vtrimx vtrim 1k
CTRIM vtrim 0 3p

Xdut vdd 0 vref vtrim en az strobe out cmp_trim

* next stage: one standard-cell input and its wire, on a supply of its own
VLOAD vload 0 {vdd}
XLN outb out 0 0 sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
XLP outb out vload vload sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
CWOUT out 0 20f

* The operating point is a settled auto-zero. AZ then drops for 3 us, so the auto-zero that
* counts starts from a compare state, as it does between decisions.

* The charge tolerance is cut to 0.1 fC, because the latch holds its state with a few fC
* and gear stepped it into the other state at sf, -40 C with the default 10 fC.
.options method=gear chgtol=1e-16

.control
set num_threads=1

* trip point of VTRIM against the 500 mV behind R3, within 2 mV
let low = -2m
let high = 2m
let invalid = 0
let wrong_ends = 0
let step = 0
while step < 13
  if step = 0
    let trial = low
  end
  if step = 1
    let trial = high
  end
  if step > 1
    let trial = (low + high) / 2
  end
  let level = 0.5 + trial
  alter vtrimx dc = $&level
  tran 10n 22u 0 50n
  let out_v = v(out)[length(time) - 1]
  let supply = v(vdd)[length(time) - 1]
  if (out_v gt 0.1*supply) and (out_v lt 0.9*supply)
    let invalid = invalid + 1
  end
  let decision = out_v gt 0.5*supply
  if step = 0
    let wrong_ends = wrong_ends + 1 - decision
  end
  if step = 1
    let wrong_ends = wrong_ends + decision
  end
  if step > 1
    if decision
      let low = trial
    else
      let high = trial
    end
  end
  let step = step + 1
end

let offset_uv = (low + high) / 2 * 1e6
if wrong_ends > 0
  echo "note: the trip point lies outside 2 mV of VREF"
  let offset_uv = 1e4
end
if invalid > 0
  echo "note: $&invalid decisions left OUT between logic levels"
  let offset_uv = 1e4
end
print offset_uv
.endc
.end
