nentsd model reference: the whole circuit's trip at trim codes 10000, 01000 and 11000, 10 mA range
* model.py adds the control lines: for each code, a rising sweep in 0.25 C steps over a window 2.5 C
* either side of the model's own trip at that code. A dc analysis keeps no comparator state from the
* one before, so every window starts with a power-up, below the trip, which model.py checks.
.param rsel=1 iref_a=10u
vsup vdd_s 0 {vdd}
rsup vdd_s VDD 0.1
.include benches/harness.inc
.end
