* necia_dac net node current under the ddpm sequence of a code
.include $ROOT/benches/sources.inc
.csparam vdd={vdd}
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
* the tighter abstol and chgtol avoid a timestep failure on ibp at ss_cold
.option method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-16

vdda vdda 0 {vdd}
vpd pd 0 0
vpdb pd_b 0 {vdd}
venable enable 0 {vdd}
xreference vdda iref enable bench_reference

* dpm through a vddd buffer, its pwl rewritten for each code
vdpm dpm_in 0 pwl(0 0 1u 0)
xbuffer dpm dpm_in vdda 0 sg13g2_buf_1

xbias vdda 0 iref pd pd_b ibn ibp vcasn vcasp necia_bias
xdac vdda 0 ibn ibp vcasn vcasp dpm pd pd_b node dump necia_dac

vnode node 0 {vdd/2}
vdump dump 0 {vdd/2}

.control
set num_threads=1
let start = 10u
let slot = 1u
let edge = 5n
let stop = start + 128*slot
let lsb = 20n/64

foreach code 16 64 112
  * slot n carries bit 6 - tz(n) of the code, slot 0 carries 0
  let wave = vector(518)*0
  let wave[2] = start
  let k = 4
  let n = 0
  while n < 128
    let level = 0
    if n > 0
      let m = n
      let tz = 0
      while m - 2*floor(m/2) eq 0
        let m = m/2
        let tz = tz + 1
      end
      let level = floor($code/2^(6 - tz)) - 2*floor($code/2^(7 - tz))
    end
    let wave[k] = start + n*slot + edge
    let wave[k+1] = level*vdd
    let wave[k+2] = start + (n + 1)*slot
    let wave[k+3] = level*vdd
    let k = k + 4
    let n = n + 1
  end
  let wave[k] = stop + edge
  alter @vdpm[pwl] = wave

  tran 5n 140u 0 20n
  meas tran charge integ i(vnode) from=$&start to=$&stop
  let inode_na = charge/(128*slot)*1e9
  let ideal_na = 20*(64 - $code)/64
  let error_lsb = (inode_na - ideal_na)/(lsb*1e9)
  echo inode_na_$code = $&inode_na
  echo ideal_na_$code = $&ideal_na
  let end_us = time[length(time) - 1]*1e6
  echo error_lsb_$code = $&error_lsb
  echo end_us_$code = $&end_us
end
.endc
.end
