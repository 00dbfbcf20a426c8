BODIX noise: ENC estimated from .noise, with the auto-zero's double sampling and the gate's kT/C

.include spice/bodix_channel.spice
.include benches/bias.spice
.include benches/stimulus.spice

* reference for the input-referred noise
inoise in vssa dc 0 ac 1

.control
set noaskquit

* results kept across runs live in the constant plot
let buf_empty = 0
let gate_empty = 0
let buf_per_e = 0
let gate_per_e = 0
let enc_csa_e = 0
let enc_ktc_e = 0
let enc_e = 0
let capacitance = 0
let csa_now = 0
let ktc_now = 0
let enc_now = 0

* the sensor at 50 fF first, then enc against sensor capacitance
foreach cap 50 25 100 150
  let capacitance = $cap*1e-15
  alterparam sensor_cap = $&capacitance

  * signal per electron at the sampling edge, at buf and at comparator 1's gate
  alterparam qe = 0
  reset
  tran 20p 41n
  meas tran buf_at_edge find v(xdut.buf) at=38.75n
  meas tran gate_at_edge find v(xdut.xcmp1.g) at=38.75n
  let buf_empty = buf_at_edge
  let gate_empty = gate_at_edge
  alterparam qe = 3000
  reset
  tran 20p 41n
  meas tran buf_at_edge find v(xdut.buf) at=38.75n
  meas tran gate_at_edge find v(xdut.xcmp1.g) at=38.75n
  let buf_per_e = (buf_at_edge - buf_empty)/3000
  let gate_per_e = (gate_at_edge - gate_empty)/3000

  * csa and buffer: buf is sampled twice, 12.5 ns apart
  alterparam qe = 0
  reset
  noise v(xdut.buf) inoise dec 200 100 30g
  setplot previous
  let f = frequency
  let density = onoise_spectrum^2*4*sin(pi*f*12.5e-9)^2
  let n = length(f)
  let slices = (f[1,n-1] - f[0,n-2])*(density[1,n-1] + density[0,n-2])/2
  let csa_now = sqrt(mean(slices)*length(slices))/buf_per_e

  * gate noise frozen when the auto-zero switch opens
  noise v(xdut.xcmp1.g) inoise dec 100 100 300g
  setplot previous
  let f = frequency
  let density = onoise_spectrum^2
  let n = length(f)
  let slices = (f[1,n-1] - f[0,n-2])*(density[1,n-1] + density[0,n-2])/2
  let ktc_now = sqrt(mean(slices)*length(slices))/gate_per_e

  let enc_now = sqrt(csa_now^2 + ktc_now^2)
  echo enc_e_$cap = $&enc_now
  if $cap eq 50
    let enc_csa_e = csa_now
    let enc_ktc_e = ktc_now
    let enc_e = enc_now
  end
end
print enc_csa_e enc_ktc_e enc_e
.endc

.end
