* passive stand-in with the DICE latch's ports, for the injector's charge test
.subckt toy D CLK NCK Q VDD VSS
R1 D N1 10k
C1 N1 VSS 10f
R2 N1 Q 1k
R3 CLK NCK 1meg
R4 VDD VSS 1meg
.ends toy
