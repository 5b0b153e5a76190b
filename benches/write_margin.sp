ovr_srdff_1 shortest A pulse that writes the slave over the opposite value

* Each search captures the value, saves it with B, captures the opposite
* value and then pulses A, either from SI (scan) or with RESTORE high from
* the saved bit, with SI held at the opposite value. The width is bisected
* in 7 steps on a log scale between 20 ps and 2 ns, measured from 50 % to
* 50 %. A write that fails at 2 ns prints 2 ns, so its row fails.

.param ramp=0.125n   $ rail to rail, 0.1 ns from 10 to 90 %
.param width=1n value=1 restore=0

* Pulses shorter than the ramp are triangles that peak below the rail.
.param a_rise_end={7n+min(ramp, ramp/2+width/2)}
.param a_fall_start={7n+max(width, ramp/2+width/2+0.1p)}
.param a_peak={vdd*min(1, 0.5+width/(2*ramp))}

* SUPPLIES
vvdd vdd 0 {vdd}

* INPUTS
vclk clk 0 pwl(0 0 1n 0 {1n+ramp} {vdd} 2n {vdd} {2n+ramp} 0 5n 0 {5n+ramp} {vdd} 6n {vdd} {6n+ramp} 0)
vd d 0 pwl(0 {value*vdd} 4n {value*vdd} {4n+ramp} {(1-value)*vdd})
vb b 0 pwl(0 0 3n 0 {3n+ramp} {vdd} 3.6n {vdd} {3.6n+ramp} 0)
vsi si 0 {(restore ? 1-value : value)*vdd}
vrestore restore 0 {restore*vdd}
va a 0 pwl(0 0 7n 0 {a_rise_end} {a_peak} {a_fall_start} {a_peak} {a_fall_start+min(ramp, ramp/2+width/2)} 0)

* CELL
xdut clk d si a b restore q so vdd vdd 0 ovr_srdff_1
cq q 0 8.6f   $ three sg13g2_inv_1 inputs

.tran 5p 11n 0 20p

.control
foreach restore 0 1
  foreach value 0 1
    let low = 20e-12
    let high = 2e-9
    let step = 0
    while step lt 8
      if step = 0
        let width = high
      else
        let width = sqrt(low*high)
      end
      alterparam width = $&width
      alterparam value = $value
      alterparam restore = $restore
      reset
      run
      meas tran q_end find v(q) at=10.5n
      let supply = v(vdd)[0]
      if $value = 1
        let written = q_end gt 0.9*supply
      else
        let written = q_end lt 0.1*supply
      end
      if step = 0
        if written = 0
          let step = 99
        end
      else
        if written
          let high = width
        else
          let low = width
        end
      end
      let step = step + 1
    end
    let a_ns = high*1e9
    if $restore = 0
      if $value = 0
        echo scan0_min_a_ns = $&a_ns
      else
        echo scan1_min_a_ns = $&a_ns
      end
    else
      if $value = 0
        echo restore0_min_a_ns = $&a_ns
      else
        echo restore1_min_a_ns = $&a_ns
      end
    end
  end
end
.endc

.end
