llano-window pdrelease: first valid and correct code after a release from power-down, then steps
* Two runs: the release comes 1 ns before a rising CLK edge, then 1 ns after one. Each run
* starts from the operating point in power-down, the state that a long power-down ends in, with
* CLK running from the start. PD clears the synchroniser, so one period of clock before the
* release is enough. The input sits at the centre of wide code 21, and up to nine captures after
* the release are read. The first run ends at its first valid and correct code. The second goes
* on with the kit-cell logic through steps of 0.43 and 0.58 V, 0 V and VDD in both ranges and a
* RANGE change (benches/pdrelease_input.sp), recorded for tools/convert.tcl.
.include pdrelease_input.sp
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
  save v(D4) v(D3) v(D2) v(D1) v(D0) v(VALID) v(input_source) v(range_source) v(xadc.done4) v(xadc.done3) v(xadc.done2) v(xadc.done1) v(xadc.done0) v(xadc.dl4) v(xadc.dl3) v(xadc.dl2) v(xadc.dl1) v(xadc.dl0)

  * CAPTURES
  * The run stops 2 ns after each capture edge, and the capture is read there. The first run
  * stops for good at its first valid and correct code, the second resumes to its end.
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
        if code eq 21
          let found = (edge - $release) * 1e9
        end
      end
    end
    echo "capture $&count after the release at $release: code $&code valid $&valid_bit"
    let edge = edge + period
    let read = read + period
    let count = count + 1
    if $release lt period
      if found gt 0
        let count = 9
      end
    end
    if count lt 9
      stop when time = $&read
      resume
    else
      if $release gt period
        resume
      end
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

* STEPS
* The second run, resumed to its end, is recorded conversion by conversion.
.include record_codes.sp
.end
