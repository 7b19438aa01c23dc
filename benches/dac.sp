cuelc dac: tail current of the core against the DAC law at the bit edges
* The core alone at its operating point, tp and tn held at vdd through the coil's series
* loss (the centre tap's DC path), en high, code set through kit buffers as at the top
* level. The tail current, read at the centre tap, is compared with
* I_ref x (37.5 + 2 x code), the law of the 20 uA unit mirrored from the 40 uA reference.
.include lib/iref.spice

.param bit4=0 bit3=0 bit2=0 bit1=0 bit0=0

Vsup vdd 0 {vdd}
Vct vdd ct 0
Rtp ct tp 1.28
Rtn ct tn 1.28
Xdut tp tn iref en b4 b3 b2 b1 b0 0 cuelc_core
Xiref irefx vdd cuelc_iref
Vref irefx iref 0
Xen en vdd 0 cuelc_bit lvl=1
Xb4 b4 vdd 0 cuelc_bit lvl={bit4}
Xb3 b3 vdd 0 cuelc_bit lvl={bit3}
Xb2 b2 vdd 0 cuelc_bit lvl={bit2}
Xb1 b1 vdd 0 cuelc_bit lvl={bit1}
Xb0 b0 vdd 0 cuelc_bit lvl={bit0}

.control
let codes = vector(5)
let codes[0] = 0
let codes[1] = 1
let codes[2] = 15
let codes[3] = 16
let codes[4] = 31
let failures = 0
let k = 0
while k < 5
  let c = codes[k]
  * bits of the code, LSB first
  let r = c
  let b0 = r - 2*floor(r/2)
  let r = floor(r/2)
  let b1 = r - 2*floor(r/2)
  let r = floor(r/2)
  let b2 = r - 2*floor(r/2)
  let r = floor(r/2)
  let b3 = r - 2*floor(r/2)
  let r = floor(r/2)
  let b4 = r - 2*floor(r/2)
  alterparam bit0 = $&b0
  alterparam bit1 = $&b1
  alterparam bit2 = $&b2
  alterparam bit3 = $&b3
  alterparam bit4 = $&b4
  reset
  op
  let itail = i(vct)
  let iref = i(vref)
  if iref < 1e-6 | itail < 1e-4
    echo "Error: code $&c: no reference or no tail current"
    let failures = failures + 1
  else
    let ideal = iref*(37.5 + 2*c)
    let err = (itail/ideal - 1)*100
    let im = itail*1000
    let tl = v(xdut.tail)
    echo "law_err_pct = $&err"
    echo "code $&c: tail $&im mA, reference $&iref A, tail node $&tl V"
  end
  destroy all
  let k = k + 1
end
if failures > 0
  echo "Error: $&failures codes failed"
end
.endc
.end
