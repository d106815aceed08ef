* bgr_clkgen testbench
.include ../cells/bgr_delay.spice
.include ../cells/bgr_clkgen.spice

* iptat, tok and tstop come from run_clkgen.sh
vdd vdd 0 {vdd}
vbench vdda 0 {vdd}

* clock through the source impedance
vclk clks 0 pulse(0 {vdd} 0.5u 10n 10n 2.49u 5u)
rclk clks clk 5k
cclk clk 0 0.2p

* error amplifier bias line
xmbp vbp vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
ibp vbp 0 1u

* Q1 stand-in
iq1 vdda va {iptat}
xq1 0 0 va sky130_fd_pr__pnp_05v5_W3p40L3p40

* bias_ok from the start-up block
vok okd 0 pulse(0 {vdd} {tok} 50n 50n 1 2)
rok okd bias_ok 20k
cok bias_ok 0 50f

xdut vdd 0 clk va vbp bias_ok vpt phi1 phi1b phi2 phi2b bgr_clkgen

* switch gate loads
cl1 phi1 0 0.3p
cl1b phi1b 0 0.3p
cl2 phi2 0 0.3p
cl2b phi2b 0 0.3p

.tran 0.1n {tstop} 0 2n

.control
set num_threads=1
save vdd clk phi1 phi1b phi2 phi2b va vpt bias_ok xdut.replica i(vdd)
run

meas tran vsup find v(vdd) at=1n
let vh = vsup/2
meas tran tok_at when v(bias_ok)=$&vh rise=1
let period = 5u
let tstop = time[length(time)-1]

* phase A held before bias_ok
meas tran phi1_min min v(phi1) from=0.2u to=$&tok_at
meas tran phi1b_max max v(phi1b) from=0.2u to=$&tok_at
meas tran phi2_max max v(phi2) from=0.2u to=$&tok_at
meas tran phi2b_min min v(phi2b) from=0.2u to=$&tok_at
let phase_a_held = 0
if phi1_min > 0.9*vsup & phi2b_min > 0.9*vsup & phi1b_max < 0.1*vsup & phi2_max < 0.1*vsup
  let phase_a_held = 1
end

* gaps at every clock edge after bias_ok, and the overlap of phi1b and phi2b
let gap_ns = 1e3
let overlap_ns = 1e3
let edges = 0
let missing = 0
let time_a = 0
let time_b = 0
let count_a = 0
let count_b = 0

* release while clk is low starts phase B at bias_ok
meas tran clk_at_ok find v(clk) at=$&tok_at
if clk_at_ok < vh
  let tfrom = tok_at - 0.1u
  let fall = -1
  let rise = -1
  meas tran fall when v(phi1)=$&vh fall=1 td=$&tfrom
  meas tran rise when v(phi2)=$&vh rise=1 td=$&tfrom
  if fall < 0 | rise < 0 | rise > tok_at + 1u
    let missing = missing + 1
  else
    let gap_ns = (rise - fall)*1e9
    let edges = edges + 1
  end
end

let tedge = 0.5u
while tedge + 2.6u < tstop
  if tedge > tok_at
    let tfrom = tedge - 0.1u
    let fall = -1
    let rise = -1
    let fall_next = -1
    let comp_on = 1
    let comp_off = -1
    meas tran fall when v(phi2)=$&vh fall=1 td=$&tfrom
    meas tran rise when v(phi1)=$&vh rise=1 td=$&tfrom
    meas tran fall_next when v(phi1)=$&vh fall=1 td=$&tfrom
    meas tran comp_on when v(phi2b)=$&vh rise=1 td=$&tfrom
    meas tran comp_off when v(phi1b)=$&vh fall=1 td=$&tfrom
    if (comp_off - comp_on)*1e9 < overlap_ns
      let overlap_ns = (comp_off - comp_on)*1e9
    end
    if fall < 0 | rise < 0 | rise > tedge + 1u
      let missing = missing + 1
    else
      if (rise - fall)*1e9 < gap_ns
        let gap_ns = (rise - fall)*1e9
      end
      let edges = edges + 1
      if fall_next > rise
        let time_a = time_a + fall_next - rise
        let count_a = count_a + 1
      end
    end
  end
  let tedge = tedge + 2.5u
  if tedge > tok_at & tedge + 2.6u < tstop
    let tfrom = tedge - 0.1u
    let fall = -1
    let rise = -1
    let fall_next = -1
    let comp_on = 1
    let comp_off = -1
    meas tran fall when v(phi1)=$&vh fall=1 td=$&tfrom
    meas tran rise when v(phi2)=$&vh rise=1 td=$&tfrom
    meas tran fall_next when v(phi2)=$&vh fall=1 td=$&tfrom
    meas tran comp_on when v(phi1b)=$&vh rise=1 td=$&tfrom
    meas tran comp_off when v(phi2b)=$&vh fall=1 td=$&tfrom
    if (comp_off - comp_on)*1e9 < overlap_ns
      let overlap_ns = (comp_off - comp_on)*1e9
    end
    if fall < 0 | rise < 0 | rise > tedge + 1u
      let missing = missing + 1
    else
      if (rise - fall)*1e9 < gap_ns
        let gap_ns = (rise - fall)*1e9
      end
      let edges = edges + 1
      if fall_next > rise
        let time_b = time_b + fall_next - rise
        let count_b = count_b + 1
      end
    end
  end
  let tedge = tedge + 2.5u
end
let phase_a_ns = 0
let phase_b_ns = 0
if count_a > 0
  let phase_a_ns = 1e9*time_a/count_a
end
if count_b > 0
  let phase_b_ns = 1e9*time_b/count_b
end
let duty_a = phase_a_ns*1e-9/period
let duty_b = phase_b_ns*1e-9/period

* supply current over whole periods
let tavg = 0.5u + period*ceil((tok_at + 10u - 0.5u)/period)
let tend = tavg + period*floor((tstop - tavg)/period)
meas tran idd avg i(vdd) from=$&tavg to=$&tend
let idd_ua = -idd*1e6

* PTAT copy error
let tcopy = tend - 10n
meas tran replica_end find v(xdut.replica) at=$&tcopy
meas tran va_end find v(va) at=$&tcopy
let copy_error_mv = (replica_end - va_end)*1e3

* no gap figure unless every edge was found
print edges missing phase_a_held idd_ua phase_a_ns phase_b_ns duty_a duty_b copy_error_mv
if missing = 0 & edges > 0
  print gap_ns overlap_ns
end
.endc
.end
