Encoder in d_cosim on three thermometer ramps with bubbles

.lib cornerMOSlv.lib mos_tt
.include encoder_cosim.spice

.param vdd=1.2
.temp 27
.option klu

* SUPPLY, CLOCK AND RESET
Vdd vdd 0 {vdd}
Vclk clk 0 PULSE(0 {vdd} 0.3n 50p 50p 1.95n 4n)
Vrst rst_n 0 PWL(0 0 1n 0 1.05n {vdd})

* THERMOMETER WORDS
* A new word is applied 1.5 ns before each clock edge from 6.5 ns on. Every word of
* the second ramp has a stray one three slices above its top, and every word of the
* third a missing one two slices below it, so each still reads as its ramp code.
Vt1 t1 0 PWL(0 0 6.5n 0 6.55n {vdd})
Vt2 t2 0 PWL(0 0 6.5n 0 6.55n {vdd} 42.5n {vdd}
+ 42.55n 0 50.5n 0 50.55n {vdd})
Vt3 t3 0 PWL(0 0 6.5n 0 6.55n {vdd} 38.5n {vdd}
+ 38.55n 0 46.5n 0 46.55n {vdd})
Vt4 t4 0 PWL(0 0 10.5n 0 10.55n {vdd} 38.5n {vdd}
+ 38.55n 0 42.5n 0 42.55n {vdd})
Vt5 t5 0 PWL(0 0 10.5n 0 10.55n {vdd} 42.5n {vdd}
+ 42.55n 0 54.5n 0 54.55n {vdd})
Vt6 t6 0 PWL(0 0 10.5n 0 10.55n {vdd} 34.5n {vdd}
+ 34.55n 0 50.5n 0 50.55n {vdd})
Vt7 t7 0 PWL(0 0 14.5n 0 14.55n {vdd} 34.5n {vdd}
+ 34.55n 0 50.5n 0 50.55n {vdd})
Vt8 t8 0 PWL(0 0 14.5n 0 14.55n {vdd} 38.5n {vdd}
+ 38.55n 0 58.5n 0 58.55n {vdd})
Vt9 t9 0 PWL(0 0 14.5n 0 14.55n {vdd} 30.5n {vdd}
+ 30.55n 0 54.5n 0 54.55n {vdd})
Vt10 t10 0 PWL(0 0 18.5n 0 18.55n {vdd} 30.5n {vdd}
+ 30.55n 0 54.5n 0 54.55n {vdd})
Vt11 t11 0 PWL(0 0 18.5n 0 18.55n {vdd} 34.5n {vdd}
+ 34.55n 0 62.5n 0 62.55n {vdd})
Vt12 t12 0 PWL(0 0 18.5n 0 18.55n {vdd} 26.5n {vdd}
+ 26.55n 0 58.5n 0 58.55n {vdd} 62.5n {vdd}
+ 62.55n 0)
Vt13 t13 0 PWL(0 0 22.5n 0 22.55n {vdd} 26.5n {vdd}
+ 26.55n 0 58.5n 0 58.55n {vdd})
Vt14 t14 0 PWL(0 0 22.5n 0 22.55n {vdd} 30.5n {vdd}
+ 30.55n 0 62.5n 0 62.55n {vdd})
Vt15 t15 0 PWL(0 0 22.5n 0 22.55n {vdd} 26.5n {vdd}
+ 26.55n 0)

Xdut clk rst_n t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 d0 d1 d2 d3 vdd 0
+ encoder_cosim

.control
set num_threads=1
save v(d0) v(d1) v(d2) v(d3) v(vdd)
tran 100p 72n 0 0.5n
linearize v(d0) v(d1) v(d2) v(d3) v(vdd)

* CODES READ ONE PERIOD AFTER CAPTURE
compose expected values 0 3 6 9 12 15 11 8 5 2 1 4 7 10 13 14
let errors = 0
let word = 0
while word < 16
  let index = floor((4n * word + 11.5n) / 100p)
  let half = 0.5 * v(vdd)[index]
  let code = (v(d0)[index] gt half) + 2 * (v(d1)[index] gt half) + 4 * (v(d2)[index] gt half) + 8 * (v(d3)[index] gt half)
  let wanted = expected[word]
  echo "word $&word expected $&wanted read $&code"
  if code ne wanted
    let errors = errors + 1
  end
  let word = word + 1
end
echo "errors = $&errors"
.endc

.end
