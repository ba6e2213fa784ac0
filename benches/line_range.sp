line_range: fine ramp crossing moved by VDD alone and by VDD with VDDD
* ============================================================================
* line_range.sp   supply steps over the temperature range
* ============================================================================
* Row supply_shift_range. The circuit of line.sp, with VDD stepped from 1.08
* to 1.32 V alone and with VDDD beside it, as on a chip that feeds both
* from one rail. The steps run at the corner's own temperature and at the
* far end of -40 to 125 C, and at both ends at tt. Each temperature takes
* its crossing time per degree from a run 10 C inward at the corner's own
* supplies.

.include $ROOT/benches/line_top.inc

* parameters that the control block reads as vectors
.csparam vddd = {vddd}
.csparam vdd = {vdd}

.control
set num_threads=1
* KLU solver, the same figures as SPARSE in less CPU time (design notes 18.2)
option klu

* as in line.sp: the operating point at ss, -40 C and 1.32 V needs the shunt
option gshunt=1e-12
optran 1 1 1 100n 200u 0
save v(cmp_pin) v(temper_node)

* Each run halts once CMP passes 0.7 V, which lies above half of the
* highest VDDD and below the lowest, and each run's crossing is read at
* half of its own VDDD.
stop when v(cmp_pin) > 0.7

* ----------------------------------------------------------------------------
* Temperatures
* ----------------------------------------------------------------------------

set corner_value = $temp
set vdd_corner = "$&vdd"
set vddd_corner = "$&vddd"

if $corner_value > 100
  set temperatures = ( $corner_value -40 )
else
  if $corner_value < -30
    set temperatures = ( $corner_value 125 )
  else
    set temperatures = ( $corner_value -40 125 )
  end
end

set worst_value = 0
set worst_alone = 0
set worst_both = 0
set worst_at = $corner_value

foreach die $temperatures

* ----------------------------------------------------------------------------
* Crossing time per degree at the corner's supplies
* ----------------------------------------------------------------------------

  option temp = $die
  alter vsupply dc = $vdd_corner
  alter vsupply_d dc = $vddd_corner
  let half_level = 0.5*$vddd_corner
  set half_value = "$&half_level"
  tran 10n 108u
  meas tran t_nominal when v(cmp_pin)=$half_value rise=1
  set nominal_time = "$&t_nominal"

  if $die > 100
    let second_c = $die - 10
  else
    let second_c = $die + 10
  end
  set second_value = "$&second_c"
  option temp = $second_value
  tran 10n 108u
  meas tran t_second when v(cmp_pin)=$half_value rise=1
  let per_degree = abs(t_second - $nominal_time)/10
  set per_degree_value = "$&per_degree"
  option temp = $die

* ----------------------------------------------------------------------------
* VDD alone, then VDD and VDDD together
* ----------------------------------------------------------------------------

* a case at the corner's own supplies reuses the nominal run
  foreach both 0 1
    foreach level 1.08 1.32
      if $both = 1
        set level_d = $level
      else
        set level_d = $vddd_corner
      end
      if (abs($level - $vdd_corner) < 1e-6) & (abs($level_d - $vddd_corner) < 1e-6)
        set case_time = $nominal_time
      else
        alter vsupply dc = $level
        alter vsupply_d dc = $level_d
        let half_level = 0.5*$level_d
        set half_value = "$&half_level"
        tran 10n 108u
        meas tran t_case when v(cmp_pin)=$half_value rise=1
        set case_time = "$&t_case"
      end
      if $level < 1.2
        set low_time = $case_time
      else
        set high_time = $case_time
      end
    end

    let shift = abs($high_time - $low_time)/$per_degree_value
    set shift_value = "$&shift"
    if $both = 1
      set both_value = $shift_value
      if $shift_value > $worst_both
        set worst_both = $shift_value
      end
    else
      set alone_value = $shift_value
      if $shift_value > $worst_alone
        set worst_alone = $shift_value
      end
    end
    if $shift_value > $worst_value
      set worst_value = $shift_value
      set worst_at = $die
    end
  end

  let per_degree_ns = $per_degree_value*1e9
  echo "at $die C: VDD alone $alone_value C, VDD and VDDD $both_value C, $&per_degree_ns ns/C"
end

echo "shift_alone_c = $worst_alone"
echo "shift_both_c = $worst_both"
echo "worst_die_c = $worst_at"
echo "shift_c = $worst_value"

* ----------------------------------------------------------------------------
* Run time, read by doc/bench_times.py
* ----------------------------------------------------------------------------

* rusage prints elapsed time in this ngspice build; cpu_time.py prints the
* process's own CPU time
rusage totalcputime
shell python3 $ROOT/benches/cpu_time.py
.endc

.end
