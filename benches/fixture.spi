* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
iiref vdd iref 20u
riref vdd iref 1meg

* TRIM PINS
.param code=8
vt3 t3 0 {vdd*floor(code/8)}
vt2 t2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt1 t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt0 t0 0 {vdd*(code-2*floor(code/2))}
rt3 t3 trim3 1k
rt2 t2 trim2 1k
rt1 t1 trim1 1k
rt0 t0 trim0 1k

* POWER-DOWN PIN HIGH
ven en_drive 0 {vdd}
ren en_drive en 1k

* TEST PORT
* A 30 MHz generator of amplitude v(inj_level) behind 10 kohm, so about 10 uA peak per 0.1 V.
vtest test_drive 0 0
rtest test_drive test_en 1k
vinj_level inj_level 0 0
binj inj_tone 0 v=v(inj_level)*sin(2*pi*30e6*time)
vinj inj inj_tone dc 0 ac 0
rinj inj test_in 10k

* NEXT STAGE
cl out 0 2p
rl out 0 5k
