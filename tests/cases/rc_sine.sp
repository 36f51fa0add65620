* RC low-pass driven by a sine, for pause and resume
Vsine in 0 sin(0 1 700k) ac 1
R1 in out 1k
C1 out 0 1n
