llano-window pdrelease: first valid and correct code after 10 us of power-down
* Release A comes 1 ns before a rising CLK edge, release B 1 ns after one, each after 10 us of power-down.
* The input sits at the centre of wide code 21, so the first correct code is 21.
.include fixture.sp
xadc VDD 0 AIN REFP REFN CLK PD RANGE D4 D3 D2 D1 D0 VALID adc
.param first_period=0 conversions=835
.param tmax=4n
.param release_a={400 * 25n - 1n} enter_b={release_a + 400n} release_b={816 * 25n + 1n}
vinput input_source 0 {0.45 + 21.5 * 0.01875}
vrange range_source 0 0
vpd pd_source 0 pwl(0 {vdd} {release_a} {vdd} {release_a + 100p} 0 {enter_b} 0 {enter_b + 100p} {vdd}
+ {release_b} {vdd} {release_b + 100p} 0)
.csparam release_a={release_a}
.csparam release_b={release_b}

.control
save v(D4) v(D3) v(D2) v(D1) v(D0) v(VALID)
run
rusage all

let period = 25n
let half = supply / 2
let worst = 0
foreach release $&release_a $&release_b
  let found = 0
  let edge = period * (floor($release / period) + 1)
  let count = 0
  while count < 16
    let read = edge + 2n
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
        if code eq 21
          let found = (edge - $release) * 1e9
        end
      end
    end
    echo "capture $&count after release at $release: code $&code valid $&valid_bit"
    let edge = edge + period
    let count = count + 1
  end
  if found eq 0
    let found = 1000
  end
  echo "first valid and correct code $&found ns after the release at $release"
  if found gt worst
    let worst = found
  end
end
echo "release_ns = $&worst"
.endc
.end
