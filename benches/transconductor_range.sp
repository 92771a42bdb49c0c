cobtune drawn transconductor gm range
.include gm_range_rig.spice
.include ../cells/transconductor.spice

* drawn cell alone, its sense inputs on its held outputs
xdut inp inn outp outn outp outn vcm vgate vcasp b0 b1 b2 b3 b4 b5 vdda vdda 0 transconductor

.control
set num_threads=1
foreach setting 0 63
  alterparam code=$setting
  reset
  ac lin 1 1k 1k
  let gm = real(i(voutp) - i(voutn))
  set gm{$setting} = "$&gm"
end
let gm0_us = $gm0*1e6
let gm63_us = $gm63*1e6
let gm_ratio = gm63_us/gm0_us
echo "gm0_us = $&gm0_us"
echo "gm63_us = $&gm63_us"
echo "gm_ratio = $&gm_ratio"
.endc
.end
