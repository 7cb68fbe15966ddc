Switched bank Q over every code at 2 GHz
.include ../../ip/capbank.spice
.param vdd=1.8
.csparam supply={vdd}

* Hold the tank at its common mode
* The tank sits near 0.6 V in the running oscillator, so both plates are biased there and driven in antiphase.
vsupply vdd 0 {vdd}
vp outp 0 dc 0.6 ac 0.5
vn outn 0 dc 0.6 ac 0.5 180

* Drive the bits as the logic does
vb0 bit0 0 0
vb1 bit1 0 0
vb2 bit2 0 0
vb3 bit3 0 0
rb0 bit0 b0 1k
rb1 bit1 b1 1k
rb2 bit2 b2 1k
rb3 bit3 b3 1k

xdut outp outn b0 b1 b2 b3 vdd 0 capbank

.control
set num_threads=1
set q_min = 1e9
let code = 0
while code < 16
  let level0 = supply * (code % 2)
  let level1 = supply * (floor(code / 2) % 2)
  let level2 = supply * (floor(code / 4) % 2)
  let level3 = supply * (floor(code / 8) % 2)
  alter vb0 dc = level0
  alter vb1 dc = level1
  alter vb2 dc = level2
  alter vb3 dc = level3
  ac lin 1 2e9 2e9
  let admittance = -i(vp) / (v(outp) - v(outn))
  let q = imag(admittance) / real(admittance)
  let c_ff = imag(admittance) / (2 * pi * 2e9) * 1e15
  echo "q_code$&code = $&q"
  echo "c_code$&code = $&c_ff"
  if q < $q_min
    set q_min = "$&q"
  end
  let code = code + 1
end
echo "q_min = $q_min"
.endc
.end
