swap window bench: paired random swap, swap and drive edges against the transfer phases
* ------------------------------------------------------------------
* swap_window.sp  swap state and drive polarity edges in the gap
* ------------------------------------------------------------------

.param vdd=1.2 csig=3.3p cstand=2p code=10 pch0=0 cpin=1p swaprnd=1
.csparam code=code
.csparam vdd=vdd
.csparam cpin=cpin
.csparam csig=csig
.csparam cstand=cstand
.csparam swaprnd=swaprnd
.include harness.spice

* ------------------------------------------------------------------
* Supply, reset and forced code
* ------------------------------------------------------------------

VSUP vsup 0 PWL(0 0 2u {vdd})              $ as in the modulator deck
RSUP vsup vdd 0.2                           $ package and bond wire
VRST rsts 0 PWL(0 0 2u 0 2.001u {vdd})      $ released at the end of the ramp
RRST rsts rstn 1k
VFRC frcs 0 {vdd}
RFRC frcs force 1k
VFC0 fc0s 0 {vdd*(floor(code/1)  - 2*floor(code/2))}
VFC1 fc1s 0 {vdd*(floor(code/2)  - 2*floor(code/4))}
VFC2 fc2s 0 {vdd*(floor(code/4)  - 2*floor(code/8))}
VFC3 fc3s 0 {vdd*(floor(code/8)  - 2*floor(code/16))}
VFC4 fc4s 0 {vdd*(floor(code/16) - 2*floor(code/32))}
RFC0 fc0s fc0 1k
RFC1 fc1s fc1 1k
RFC2 fc2s fc2 1k
RFC3 fc3s fc3 1k
RFC4 fc4s fc4 1k

* ------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------

* Cycles 2 to 13 follow the release. The run ends in P1 of cycle 14, so
* that the last swap edge has a K1 edge and a swap state after it.
* Measured in .control: a .meas line makes batch ngspice run the
* transient a second time, which the co-simulated logic does not survive.
.save v(pch) v(xdut.k1) v(xdut.k2) v(xdut.ca) v(xdut.cb) v(xdut.na) v(xdut.nb)
+ v(xdut.smode) v(xdut.snext) v(xdut.safter)
.tran 10n 14.3u 0 5n

.control
if (code < 0) | (code > 31) | (code ne floor(code))
  echo "Error: zoom code is outside 0 to 31"
  quit 1
end
if (swaprnd ne 0) & (swaprnd ne 1)
  echo "Error: swaprnd must be 0 or 1"
  quit 1
end
if (csig < 0) | (cstand < 0) | (cpin < 0)
  echo "Error: a sensor or pin capacitance is negative"
  quit 1
end
run
let half = vdd/2
let first_cycle = 2
let last_cycle = 13

* ------------------------------------------------------------------
* Swap and drive edges against K2 falling and K1 rising
* ------------------------------------------------------------------

* Every crossing of a window from K1 rising in cycle n to K1 rising in
* cycle n+1 lies between its first and last, so those two set the
* margins. A crossing inside P1 or P2 gives a negative margin.
let margin = 1
let crossings = 0
let cycle = first_cycle
while cycle <= last_cycle
  let k1_from = cycle*1e-6
  let k1_to = k1_from + 100e-9
  let k2_from = cycle*1e-6 + 900e-9
  let k2_to = cycle*1e-6 + 1e-6
  let next_from = (cycle+1)*1e-6
  let next_to = next_from + 100e-9
  let k1_start = -1
  let k2_fall = -1
  let k1_rise = -1
  meas tran k1_start when v(xdut.k1)=$&half rise=1 from=$&k1_from to=$&k1_to
  meas tran k2_fall when v(xdut.k2)=$&half fall=1 from=$&k2_from to=$&k2_to
  meas tran k1_rise when v(xdut.k1)=$&half rise=1 from=$&next_from to=$&next_to
  if (k1_start < k1_from) | (k2_fall < k2_from) | (k1_rise < next_from)
    echo "Error: no K1 or K2 edge found in cycle $&cycle"
    quit 1
  end
  foreach signal xdut.ca xdut.cb xdut.na xdut.nb
    let top = -1
    let bottom = 2*vdd
    meas tran top max v($signal) from=$&k1_start to=$&k1_rise
    meas tran bottom min v($signal) from=$&k1_start to=$&k1_rise
    if (top < 0) | (bottom > vdd)
      echo "Error: no level of $signal found in cycle $&cycle"
      quit 1
    end
    if (top > half) & (bottom < half)
      let first = -1
      let last = -1
      meas tran first when v($signal)=$&half cross=1 from=$&k1_start to=$&k1_rise
      meas tran last when v($signal)=$&half cross=last from=$&k1_start to=$&k1_rise
      if (first < k1_start) | (last < first)
        echo "Error: $signal crosses VDD/2 in cycle $&cycle but no crossing time was found"
        quit 1
      end
      let after_k2 = first - k2_fall
      let before_k1 = k1_rise - last
      let margin = (margin + after_k2 - abs(margin - after_k2))/2
      let margin = (margin + before_k1 - abs(margin - before_k1))/2
      let crossings = crossings + 1
    end
  end
  let cycle = cycle + 1
end
if crossings < 1
  echo "Error: no swap or drive edge after the release"
  quit 1
end
let margin_ns = margin*1e9

* ------------------------------------------------------------------
* Logic outputs against the PCH edge
* ------------------------------------------------------------------

let setup = 1
let changes = 0
let cycle = first_cycle
while cycle <= last_cycle
  let edge_from = cycle*1e-6 - 5e-9
  let edge_to = cycle*1e-6 + 5e-9
  let next_from = (cycle+1)*1e-6 - 5e-9
  let next_to = (cycle+1)*1e-6 + 5e-9
  let pch_start = -1
  let pch_edge = -1
  meas tran pch_start when v(pch)=$&half cross=1 from=$&edge_from to=$&edge_to
  meas tran pch_edge when v(pch)=$&half cross=1 from=$&next_from to=$&next_to
  if (pch_start < edge_from) | (pch_edge < next_from)
    echo "Error: no PCH edge found at the start or end of cycle $&cycle"
    quit 1
  end
  foreach signal xdut.snext xdut.safter xdut.smode
    let top = -1
    let bottom = 2*vdd
    meas tran top max v($signal) from=$&pch_start to=$&pch_edge
    meas tran bottom min v($signal) from=$&pch_start to=$&pch_edge
    if (top < 0) | (bottom > vdd)
      echo "Error: no level of $signal found in cycle $&cycle"
      quit 1
    end
    if (top > half) & (bottom < half)
      let last = -1
      meas tran last when v($signal)=$&half cross=last from=$&pch_start to=$&pch_edge
      if last < pch_start
        echo "Error: $signal crosses VDD/2 in cycle $&cycle but no crossing time was found"
        quit 1
      end
      let ahead = pch_edge - last
      let setup = (setup + ahead - abs(setup - ahead))/2
      let changes = changes + 1
    end
  end
  let cycle = cycle + 1
end
if changes < 1
  echo "Error: SNEXT, SAFTER and SMODE never changed after the release"
  quit 1
end
let setup_ns = setup*1e9

* ------------------------------------------------------------------
* Drive polarity and swap order
* ------------------------------------------------------------------

* NA in the middle of P2 against CA in the middle of the next P1, and
* CA against its level one cycle before
let sign_misses = 0
let repeats = 0
let cycle = first_cycle
while cycle <= last_cycle
  let drive_time = cycle*1e-6 + 747.5e-9
  let state_time = (cycle+1)*1e-6 + 245e-9
  let before_time = cycle*1e-6 + 245e-9
  let drive = -1
  let state = -1
  let before = -1
  meas tran drive find v(xdut.na) at=$&drive_time
  meas tran state find v(xdut.ca) at=$&state_time
  meas tran before find v(xdut.ca) at=$&before_time
  if (drive < -0.1) | (state < -0.1) | (before < -0.1)
    echo "Error: no NA or CA level found in cycle $&cycle"
    quit 1
  end
  if (drive > half) ne (state > half)
    let sign_misses = sign_misses + 1
  end
  if (state > half) eq (before > half)
    let repeats = repeats + 1
  end
  let cycle = cycle + 1
end

print margin_ns setup_ns sign_misses repeats
.endc
