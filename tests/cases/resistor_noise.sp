* 400 ohm source and a second 400 ohm resistor standing in for amplifier noise
Vsource emf 0 dc 0 ac 1
Rsource emf in 400
Ramplifier in out 400
Rload out 0 1e12
