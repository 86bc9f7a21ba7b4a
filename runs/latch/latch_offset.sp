latch threshold by bisection on INP - INN, after Q low and after Q high
* run with a corner and a netlist after it: ngspice -b latch_offset.sp tt.sp extracted.sp
.options method=gear

* STIMULUS
* a cycle at -100 mV (Q low) or +100 mV (Q high) before the test cycle at Vtest
Vdd vdd 0 1.2
Vclk clk 0 pulse(0 1.2 2.475n 50p 50p 2.45n 5n)
Vrst rst 0 pwl(0 1.2 1n 1.2 1.05n 0)
Vcm cm 0 1.0
Vprep prep 0 pwl(0 -100m 5n -100m 5.1n 0)
Vtest test 0 dc 0
Bdv dv 0 v = v(prep) + v(test)
Einp inp cm dv 0 0.5
Einn inn cm dv 0 -0.5
xdut inp inn clk rst q qb vdd 0 latch
Cq q 0 5f
Cqb qb 0 5f

.control
* BISECTION
* 11 halvings of +-3 mV leave 3 uV; Q is read just before the next rising edge of CLK
foreach prep -100m 100m
  alter @vprep[pwl] = [ 0 $prep 5n $prep 5.1n 0 ]
  let low = -3m
  let high = 3m
  repeat 11
    let middle = (low + high) / 2
    alter vtest dc = middle
    tran 5p 12.4n 0 5p
    let q_end = v(q)[length(v(q)) - 1]
    if q_end > 0.6
      let high = middle
    else
      let low = middle
    end
    destroy all
  end
  let threshold = (low + high) / 2 * 1000
  echo "threshold_mv after $prep: $&threshold"
end
.endc
.end
