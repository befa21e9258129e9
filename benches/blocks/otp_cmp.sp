otp_cmp alone: trip, release and derating onset over temperature

* PTAT INPUTS
* Ip = dVBE / R1 with R1 three kit units, as in ptat, so that Ip follows the res corner and the
* kit's tc2. dVBE is taken as exactly PTAT (83.38 mV at 27 C, 4 uA typical), unlike the core's
* pnp pair, and the core's clamp offset and copy ratio errors are left out.
* ip_kit_r1 = 0 uses 4u (T + 273.15) / 300.15 / (1 + 0.89e-3 (T - 27)) instead, which follows
* neither the res corner (trip 104.5 C slow, 150 C fast) nor the kit's tc2 (-1.5 C typical).
.param ip_kit_r1 = 1

vsup vdd 0 {vdd}
bdvbe dvbe 0 v = 83.38m * (temper + 273.15) / 300.15
vr1 dvbe r1a 0
xr1a r1a r1b sky130_fd_pr__res_generic_po w=1.7 l=237
xr1b r1b r1c sky130_fd_pr__res_generic_po w=1.7 l=237
xr1c r1c 0 sky130_fd_pr__res_generic_po w=1.7 l=237
bip 0 ip i = ip_kit_r1 * i(vr1) + (1 - ip_kit_r1) * 4u * (temper + 273.15) / 300.15 / (1 + 0.89e-3 * (temper - 27))
vip ip 0 0
fpc 0 vp vip 1
* Rp: 20 R1 units, as in ptat
xrp1 vp rp1 sky130_fd_pr__res_generic_po w=1.7 l=237
xrp2 rp1 rp2 sky130_fd_pr__res_generic_po w=1.7 l=237
xrp3 rp2 rp3 sky130_fd_pr__res_generic_po w=1.7 l=237
xrp4 rp3 rp4 sky130_fd_pr__res_generic_po w=1.7 l=237
xrp5 rp4 rp5 sky130_fd_pr__res_generic_po w=1.7 l=237
xrp6 rp5 rp6 sky130_fd_pr__res_generic_po w=1.7 l=237
xrp7 rp6 rp7 sky130_fd_pr__res_generic_po w=1.7 l=237
xrp8 rp7 rp8 sky130_fd_pr__res_generic_po w=1.7 l=237
xrp9 rp8 rp9 sky130_fd_pr__res_generic_po w=1.7 l=237
xrp10 rp9 rp10 sky130_fd_pr__res_generic_po w=1.7 l=237
xrp11 rp10 rp11 sky130_fd_pr__res_generic_po w=1.7 l=237
xrp12 rp11 rp12 sky130_fd_pr__res_generic_po w=1.7 l=237
xrp13 rp12 rp13 sky130_fd_pr__res_generic_po w=1.7 l=237
xrp14 rp13 rp14 sky130_fd_pr__res_generic_po w=1.7 l=237
xrp15 rp14 rp15 sky130_fd_pr__res_generic_po w=1.7 l=237
xrp16 rp15 rp16 sky130_fd_pr__res_generic_po w=1.7 l=237
xrp17 rp16 rp17 sky130_fd_pr__res_generic_po w=1.7 l=237
xrp18 rp17 rp18 sky130_fd_pr__res_generic_po w=1.7 l=237
xrp19 rp18 rp19 sky130_fd_pr__res_generic_po w=1.7 l=237
xrp20 rp19 0 sky130_fd_pr__res_generic_po w=1.7 l=237
fph 0 iph vip 0.75
fpl 0 ix vip 0.5
fpt 0 it vip 0.5
iitr 0 itr 0.25u    $ trim DAC feed: Ix 0.5 uA at code 10000
btemp t 0 v = temper

xdut vdd 0 vp iph ix it itr vdd 0 TM TCLR TD4 TD3 TD2 TD1 TD0 von otp tmh vdd otp_cmp
.include benches/trimpins.inc

.control
optran 0 0 0 2u 40u 0
save v(vdd) v(t) v(vp) v(von) v(otp)

* RISING
dc temp -40 150 0.5
let n = length(v(t))
let whole = (n eq 381) and (v(t)[0] lt -39.9)
let half = 0.5 * v(vdd)[0]
let state = v(otp) gt half
let gap = v(vp) - v(von)
let start = state[0]
echo start_state = $&start
let edges = 0
let tripc = 999
let onsetc = 999
let k = 1
while k < n
  if state[k] ne state[k - 1]
    let edges = edges + 1
    if state[k] gt 0.5
      if tripc gt 998
        let tripc = v(t)[k]
      end
    end
  end
  if gap[k - 1] lt 0
    if gap[k] ge 0
      if onsetc gt 998
        let onsetc = v(t)[k - 1] - gap[k - 1] * (v(t)[k] - v(t)[k - 1]) / (gap[k] - gap[k - 1])
      end
    end
  end
  let k = k + 1
end
let edgesup = edges
if whole eq 0
  echo the rising sweep stopped early
  let tripc = 999
  let onsetc = 999
end
set trip = $&tripc
if tripc lt 998
  echo trip_c = $&tripc
end
if whole
  echo edges_up = $&edgesup
end
if onsetc lt 998
  echo onset_c = $&onsetc
end

* FALLING, continuing from the tripped state at 150 C
dc temp 150 -40 -0.5
let n = length(v(t))
let whole = (n eq 381) and (v(t)[0] gt 149.9)
let half = 0.5 * v(vdd)[0]
let state = v(otp) gt half
let edges = 0
let releasec = 999
let k = 1
while k < n
  if state[k] ne state[k - 1]
    let edges = edges + 1
    if state[k] lt 0.5
      if releasec gt 998
        let releasec = v(t)[k]
      end
    end
  end
  let k = k + 1
end
if whole eq 0
  echo the falling sweep stopped early
  let releasec = 999
end
if whole
  echo edges_down = $&edges
end
if releasec lt 998
  echo release_c = $&releasec
  let tripc = $trip
  if tripc lt 998
    let hystc = tripc - releasec
    echo hyst_c = $&hystc
  end
end
.endc
.end
