* Guevo trim code moves by one while clk_out runs
.options trtol=7
.include spice/guevo_clkgen.spice
.include bench/frame.inc

* CODE SEQUENCE
* Segments h, h+1, h, h-1, h, 31, 32, 31, 32, 31, 15, 16 for the held code h.
* The first move comes after the 0.9 us of a search step, so the search sees
* the held window alone. A slot of 9.6 clk_out periods puts each move at
* another phase, and the MSB carry is crossed twice each way for that reason.
.param edge=0.2n first=0.95u slot=0.6u
.param m1={first} m2={first+slot} m3={first+2*slot} m4={first+3*slot} m5={first+4*slot}
.param m6={first+5*slot} m7={first+6*slot} m8={first+7*slot} m9={first+8*slot}
.param m10={first+9*slot} m11={first+10*slot}

* SEGMENT WINDOWS
Vheld w_held 0 PWL(0 {vdd} {m1} {vdd} {m1+edge} 0 {m2} 0 {m2+edge} {vdd} {m3} {vdd} {m3+edge} 0
+ {m4} 0 {m4+edge} {vdd} {m5} {vdd} {m5+edge} 0)
Vup w_up 0 PWL(0 0 {m1} 0 {m1+edge} {vdd} {m2} {vdd} {m2+edge} 0)
Vdown w_down 0 PWL(0 0 {m3} 0 {m3+edge} {vdd} {m4} {vdd} {m4+edge} 0)

* FIXED CODES
Vf0 f0 0 PWL(0 0 {m5} 0 {m5+edge} {vdd} {m6} {vdd} {m6+edge} 0 {m7} 0 {m7+edge} {vdd} {m8} {vdd} {m8+edge} 0
+ {m9} 0 {m9+edge} {vdd} {m11} {vdd} {m11+edge} 0)
Vf1 f1 0 PWL(0 0 {m5} 0 {m5+edge} {vdd} {m6} {vdd} {m6+edge} 0 {m7} 0 {m7+edge} {vdd} {m8} {vdd} {m8+edge} 0
+ {m9} 0 {m9+edge} {vdd} {m11} {vdd} {m11+edge} 0)
Vf2 f2 0 PWL(0 0 {m5} 0 {m5+edge} {vdd} {m6} {vdd} {m6+edge} 0 {m7} 0 {m7+edge} {vdd} {m8} {vdd} {m8+edge} 0
+ {m9} 0 {m9+edge} {vdd} {m11} {vdd} {m11+edge} 0)
Vf3 f3 0 PWL(0 0 {m5} 0 {m5+edge} {vdd} {m6} {vdd} {m6+edge} 0 {m7} 0 {m7+edge} {vdd} {m8} {vdd} {m8+edge} 0
+ {m9} 0 {m9+edge} {vdd} {m11} {vdd} {m11+edge} 0)
Vf4 f4 0 PWL(0 0 {m5} 0 {m5+edge} {vdd} {m6} {vdd} {m6+edge} 0 {m7} 0 {m7+edge} {vdd} {m8} {vdd} {m8+edge} 0
+ {m9} 0 {m9+edge} {vdd} {m10} {vdd} {m10+edge} 0 {m11} 0 {m11+edge} {vdd})
Vf5 f5 0 PWL(0 0 {m6} 0 {m6+edge} {vdd} {m7} {vdd} {m7+edge} 0 {m8} 0 {m8+edge} {vdd} {m9} {vdd} {m9+edge} 0)

* TRIM INPUTS
* Each bit is the sum of its held, up, down and fixed windows in series, each
* window weighted 0 or 1 by the control loop. Windows that meet share their
* edge times, so a bit that stays set holds vdd exactly through the move and
* every changing bit switches on the same 0.2 ns edge. The held weights are
* the search's own et0 to et5.
Et0 t0_drv u0 w_held 0 0
Et1 t1_drv u1 w_held 0 0
Et2 t2_drv u2 w_held 0 0
Et3 t3_drv u3 w_held 0 0
Et4 t4_drv u4 w_held 0 0
Et5 t5_drv u5 w_held 0 0
Eu0 u0 d0 w_up 0 0
Eu1 u1 d1 w_up 0 0
Eu2 u2 d2 w_up 0 0
Eu3 u3 d3 w_up 0 0
Eu4 u4 d4 w_up 0 0
Eu5 u5 d5 w_up 0 0
Ed0 d0 f0 w_down 0 0
Ed1 d1 f1 w_down 0 0
Ed2 d2 f2 w_down 0 0
Ed3 d3 f3 w_down 0 0
Ed4 d4 f4 w_down 0 0
Ed5 d5 f5 w_down 0 0
Rt0 t0_drv t0 200
Rt1 t1_drv t1 200
Rt2 t2_drv t2 200
Rt3 t3_drv t3 200
Rt4 t4_drv t4 200
Rt5 t5_drv t5 200

Ven en_unit 0 PWL(0 0 20n 0 20.2n 1)

.include bench/search.inc

.control
* NEIGHBOUR CODES
if code < 1 or code > 62
  echo "held code $&code has no neighbour on one side, so it cannot move both ways"
  quit 1
end
let up = code + 1
let down = code - 1
let bit = 0
repeat 6
  let level = floor(up / 2^bit) - 2 * floor(up / 2^(bit + 1))
  alter eu$&bit gain = level
  let level = floor(down / 2^bit) - 2 * floor(down / 2^(bit + 1))
  alter ed$&bit gain = level
  let bit = bit + 1
end

* MOVES
* The run ends one slot after m11. The moves run at trtol 1: at trtol 7 the
* kit divider missed one clk32 rise in three of the ff run's twelve slots, a
* solver artefact that a 0.05 ns run and trtol 1 both remove. The search
* above counts clk32 alone and keeps the deck's trtol 7.
option trtol=1
set wr_singlescale
set wr_vecnames
save v(clk_out) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5)
tran 0.2n 7.55u
wrdata code_move.dat v(clk_out) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5)
.endc
.include bench/cpu.inc
.end
