* Bench surroundings of the whole circuit: reference, range, LED pin and flag load.
* The deck sets rsel (range pin level, 0 or 1) and iref_a (reference current), and drives net VDD.
iref 0 IREF dc {iref_a} pwl(0 {iref_a} 1 {iref_a})    $ a PWL that benches may alter
rref IREF 0 100meg
vrange rng_s 0 dc {rsel*vdd}
rrange rng_s RANGE 1k
vled led_s 0 {vled}
rled led_s LED 1
cled LED 0 20p
cotp OTP 0 50f
