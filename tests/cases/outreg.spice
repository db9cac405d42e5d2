* outreg stand-in, 0x00FF launched at multiples of 8 ns and 0xFF00 between, 0.3 ns after CKLD
.param outreg_run=12.3n
.subckt outreg d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 run_d ckld
+ hw15 hw14 hw13 hw12 hw11 hw10 hw9 hw8 hw7 hw6 hw5 hw4 hw3 hw2 hw1 hw0 run vddl vss
Vrun run vss pwl(0 0 {outreg_run - 20p} 0 {outreg_run + 20p} {vdd})
Vhw0 hw0 vss pulse(0 {vdd} 0.28n 40p 40p 3960p 8n)
Bhw1 hw1 vss V = v(hw0)
Bhw2 hw2 vss V = v(hw0)
Bhw3 hw3 vss V = v(hw0)
Bhw4 hw4 vss V = v(hw0)
Bhw5 hw5 vss V = v(hw0)
Bhw6 hw6 vss V = v(hw0)
Bhw7 hw7 vss V = v(hw0)
Bhw8 hw8 vss V = v(vddl) - v(hw0)
Bhw9 hw9 vss V = v(vddl) - v(hw0)
Bhw10 hw10 vss V = v(vddl) - v(hw0)
Bhw11 hw11 vss V = v(vddl) - v(hw0)
Bhw12 hw12 vss V = v(vddl) - v(hw0)
Bhw13 hw13 vss V = v(vddl) - v(hw0)
Bhw14 hw14 vss V = v(vddl) - v(hw0)
Bhw15 hw15 vss V = v(vddl) - v(hw0)
.ends
