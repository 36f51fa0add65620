* RC low-pass driven by a source whose value comes from Python
Vdrive in 0 dc 0 external
R1 in out 1k
C1 out 0 1n
