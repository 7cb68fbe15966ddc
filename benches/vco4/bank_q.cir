4 GHz bank Q over every code {{name}}
.include "{{header}}"
.include "{{bank}}"

* Hold the tank at the core's common mode of about 0.5 V and drive it in antiphase
vsupply vdd 0 {{vdd}}
vp outp 0 dc 0.5 ac 0.5
vn outn 0 dc 0.5 ac 0.5 180

* Bits through a driver resistance
vb0 bit0 0 0
vb1 bit1 0 0
vb2 bit2 0 0
vb3 bit3 0 0
rb0 bit0 b0 1k
rb1 bit1 b1 1k
rb2 bit2 b2 1k
rb3 bit3 b3 1k

xdut outp outn b0 b1 b2 b3 vdd 0 capbank4

.control
set num_threads=1
let code = 0
while code < 16
  alter vb0 dc = {{vdd}} * (code % 2)
  alter vb1 dc = {{vdd}} * (floor(code / 2) % 2)
  alter vb2 dc = {{vdd}} * (floor(code / 4) % 2)
  alter vb3 dc = {{vdd}} * (floor(code / 8) % 2)
  ac lin 1 4e9 4e9
  let admittance = -i(vp) / (v(outp) - v(outn))
  let c_ff = imag(admittance) / (2 * pi * 4e9) * 1e15
  let g_us = real(admittance) * 1e6
  echo "bank code $&code c_ff $&c_ff g_us $&g_us"
  let code = code + 1
end
echo "done bank_q"
quit
.endc
.end
