otp_cmp cell: trip, release and hysteresis of the comparator on its own ladder, VP swept

* Ih = 3 uA steers from the ladder top to the tap once tripped, so the threshold at IX drops by
* Ih Rth = 3 uA x 24.5 kohm, about 74 mV at 27 C and 80 mV at 130 C: hyst_mv reads that step through the comparator.
* The currents come from Norton sources (100 Mohm in parallel) to ground, as a mirror's would; IX
* gets the ladder's standing current, IPL less the sink's Ix.
vsup vdd_s 0 {vdd}
rsup vdd_s vdd 0.1

vpin vp_s 0 0.45
rvp vp_s vp 1k

iiph 0 iph 3u
riph iph 0 100meg
iix 0 ix 2.5u
iitr 0 itr 0.25u    $ trim DAC feed: 0.5 uA out of IX at code 10000, so IX keeps 2 uA
rix ix 0 100meg
iit 0 it 2u
rit it 0 100meg

rok vdd ok 1k
cotp otp 0 50f

xdut vdd 0 vp iph ix it itr ok 0 TM TCLR TD4 TD3 TD2 TD1 TD0 von otp tmh vdd otp_cmp
.include benches/trimpins.inc

.control
optran 0 0 0 100n 10u 0
save v(vdd) v(vp) v(otp)

* RISING: 0.45 V to 0.95 V in 1 mV steps, from the released state (clean-clone run of 4196bf2:
* release 0.62-0.66 V, trip 0.69-0.75 V at the three corners)
dc vpin 0.45 0.95 1m
let n = length(v(vp))
let whole = (n eq 501) and (v(vp)[0] lt 0.451)
let half = 0.5 * v(vdd)[0]
let state = v(otp) gt half
let tripv = 999
let k = 1
while k < n
  if state[k] gt state[k - 1]
    if tripv gt 998
      let tripv = v(vp)[k]
    end
  end
  let k = k + 1
end
if state[0] gt 0.5
  echo the rising sweep starts tripped
  let tripv = 999
end
if whole eq 0
  echo the rising sweep stopped early
  let tripv = 999
end
set trip = $&tripv
if tripv lt 998
  echo trip_v = $&tripv
else
  echo no trip in the rising sweep
end

* FALLING: 0.95 V to 0.45 V, continuing from the tripped state
dc vpin 0.95 0.45 -1m
let n = length(v(vp))
let whole = (n eq 501) and (v(vp)[0] gt 0.949)
let half = 0.5 * v(vdd)[0]
let state = v(otp) gt half
let releasev = 999
let k = 1
while k < n
  if state[k] lt state[k - 1]
    if releasev gt 998
      let releasev = v(vp)[k]
    end
  end
  let k = k + 1
end
if state[0] lt 0.5
  echo the falling sweep starts released
  let releasev = 999
end
if whole eq 0
  echo the falling sweep stopped early
  let releasev = 999
end
if releasev gt 998
  echo no release in the falling sweep
end
if releasev lt 998
  echo release_v = $&releasev
  let tripv = $trip
  if tripv lt 998
    let hystmv = 1000 * (tripv - releasev)
    echo hyst_mv = $&hystmv
  end
end
.endc
.end
