cmp_trim decisions at 0.1 mV and 50 mV of overdrive in the search's timing, then its EN-low current

* search timing, EN_CMP low again after the sixth decision
.param first=266u period=274u

VSUP vsup 0 {vdd}
RSUP vsup vdd 10
VEN enx 0 PWL(0 0 10u 0 10.008u {vdd} 1660u {vdd} 1660.008u 0)
REN enx en 1k
VAZ azx 0 PULSE(0 {vdd} {first} 8n 8n 8u {period} 6)
RAZ azx az 1k
VSTROBE strobex 0 PULSE(0 {vdd} {first + 16u} 8n 8n 1u {period} 6)
RSTROBE strobex strobe 1k

* VREF as the reference gives it: 500 mV behind R3 with the 29 pF filter and the wire
VREFX vrefx 0 0.5
RVREF vrefx vref 720k
CVREF vref 0 29p
CWREF vref 0 60f

* Tester on VTRIM, VTRIM - VREF in turn -0.1, +0.1, -50, +0.1, +50 and -0.1 mV, each step
* 0.1 us after a reading. The tester lets go of the pin when EN_CMP falls, so VTRIM floats.
.param t1={first + 18.1u} t2={first + period + 18.1u} t3={first + 2*period + 18.1u}
+ t4={first + 3*period + 18.1u} t5={first + 4*period + 18.1u}
VTRIMX vtrimx 0 PWL(0 0.4999 {t1} 0.4999 {t1 + 10n} 0.5001 {t2} 0.5001 {t2 + 10n} 0.45
+ {t3} 0.45 {t3 + 10n} 0.5001 {t4} 0.5001 {t4 + 10n} 0.55 {t5} 0.55 {t5 + 10n} 0.4999)
VRELAY relay 0 PWL(0 1 1660u 1 1660.01u 0)
BTRIM vtrim 0 I = (v(vtrim) - v(vtrimx)) * v(relay) / 1k
CTRIM vtrim 0 3p

Xdut vdd 0 vref vtrim en az strobe out cmp_trim

* next stage: one standard-cell input and its wire, on a supply of its own
VLOAD vload 0 {vdd}
XLN outb out 0 0 sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
XLP outb out vload vload sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
CWOUT out 0 20f

* The charge tolerance is cut to 0.1 fC, because the latch holds its state with a few fC
* and gear stepped it into the other state at sf, -40 C with the default 10 fC.
.options method=gear chgtol=1e-16

.control
set num_threads=1
tran 20n 1760u 0 100n

let supply = v(vdd)[0]
let current = -i(vsup)
let expected = vector(6) * 0
let expected[0] = 1
let expected[2] = 1
let expected[5] = 1

* each reading, then OUT from that reading to the next STROBE (or to EN_CMP low)
let wrong_decisions = 0
let level = 0
let k = 0
while k < 6
  let reading = 266u + k*274u + 18u
  let until = reading + 272u
  if k = 5
    let until = 1659u
  end
  let window = (time ge reading) and (time le until)
  let highest = vecmax(v(out) * window)
  let lowest = vecmin(v(out) + 10 * (1 - window))
  let decision = lowest gt 0.5*supply
  if highest lt 0.5*supply
    let decision = 0
  end
  if (lowest lt 0.5*supply) and (highest gt 0.5*supply)
    let decision = -1
  end
  if decision ne expected[k]
    let wrong_decisions = wrong_decisions + 1
  end
  if expected[k]
    let departure = supply - lowest
  else
    let departure = highest
  end
  if departure gt level
    let level = departure
  end
  let k = k + 1
end
let level_mv = level * 1000

* supply current over one whole decision, and with EN_CMP low after 40 us
let search_current = -1
let off_early = -1
let off_late = -1
meas tran search_current avg current from=540u to=814u
meas tran off_early avg current from=1700u to=1730u
meas tran off_late avg current from=1730u to=1760u
let iq_search_ua = search_current * 1e6
let iq_off_na = off_late * 1e9
if (search_current lt 0) or (off_early lt 0) or (off_late lt 0)
  echo "note: a supply current measure failed"
  let iq_search_ua = 1e6
  let iq_off_na = 1e6
end
* settled within 1 nA, a twentieth of what the current may be
if abs(off_late - off_early) gt 1e-9
  echo "note: the EN-low current still moves at the end of the run"
  let iq_off_na = 1e6
end
let vtrim_end = v(vtrim)[length(time) - 1]

print wrong_decisions level_mv iq_search_ua iq_off_na vtrim_end
.endc
.end
