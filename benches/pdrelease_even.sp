llano-window pdrelease_even: first valid and correct code after a release from power-down, at an even code centre
* The pdrelease bench with the centre of wide code 10 (0.646875 V) in place of code 21. Bit 0 of
* an even code is 0, so a comparator 0 that is released after the capture, and forced to 1 there,
* gives a wrong code on every capture. Two runs, as in pdrelease: the release comes 1 ns before a
* rising CLK edge, then 1 ns after one. Each starts from the operating point in power-down with
* CLK running, reads up to nine captures after the release and ends at its first valid and
* correct code. release_ns is the later of the two, 1000 where no valid and correct code came.
.param conversions=11 first_period=1
vinput input_source 0 0.646875
vrange range_source 0 0
.include fixture.sp
.include loads.sp
xadc VDD 0 AIN REFP REFN CLK PD RANGE D4 D3 D2 D1 D0 VALID adc
.param release=24n
vpd pd_source 0 pwl(0 {vdd} {release} {vdd} {release + 100p} 0)

.control
let period = 25n
let half = supply / 2
set worst = 0
foreach release 24e-9 26e-9
  alterparam release = $release
  reset
  * delete all clears the saves and any stop that the first run left unused.
  delete all
  save v(D4) v(D3) v(D2) v(D1) v(D0) v(VALID)

  * CAPTURES
  * The run stops 2 ns after each capture edge and reads the capture there.
  let edge = period * (floor($release / period) + 1)
  let read = edge + 2n
  let found = 0
  let count = 0
  stop when time = $&read
  run
  while count < 9
    meas tran bit4 find v(D4) at=$&read
    meas tran bit3 find v(D3) at=$&read
    meas tran bit2 find v(D2) at=$&read
    meas tran bit1 find v(D1) at=$&read
    meas tran bit0 find v(D0) at=$&read
    meas tran flag find v(VALID) at=$&read
    let valid_bit = flag gt half
    let code = 16 * (bit4 gt half) + 8 * (bit3 gt half) + 4 * (bit2 gt half) + 2 * (bit1 gt half) + (bit0 gt half)
    if found eq 0
      if valid_bit
        if code eq 10
          let found = (edge - $release) * 1e9
        end
      end
    end
    echo "capture $&count after the release at $release: code $&code valid $&valid_bit"
    let edge = edge + period
    let read = read + period
    let count = count + 1
    if found gt 0
      let count = 9
    end
    if count lt 9
      stop when time = $&read
      resume
    end
  end
  rusage all
  if found eq 0
    let found = 1000
  end
  echo "first valid and correct code $&found ns after the release at $release"
  if found gt $worst
    set worst = "$&found"
  end
end
echo "release_ns = $worst"
.endc
.end
