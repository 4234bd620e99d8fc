* Every code at both ends of VTUNE, with tune_floor, tune_settle and tune_rises from the deck that includes this
.csparam tu_needed = {tune_rises}
.csparam tu_settle = {tune_settle}
.csparam tu_hold = {nint(tune_settle / 10p)}

* The first rising crossing after the settling time comes within one period, so tune_rises periods at tune_floor
* hold them all.
.csparam tu_limit = {tune_settle + tune_rises / tune_floor}

.control
set num_threads=1
let tu_high = @vdd[dc]
* tran gets tu_limit as printed digits, so a run counts as ended from 1 ps before it
let tu_finish = tu_limit - 1p
foreach tu_b3 0 $&tu_high
  alter vb3 dc = $tu_b3
  foreach tu_b2 0 $&tu_high
    alter vb2 dc = $tu_b2
    foreach tu_b1 0 $&tu_high
      alter vb1 dc = $tu_b1
      foreach tu_b0 0 $&tu_high
        alter vb0 dc = $tu_b0
        foreach tu_vtune 0 $&tu_high
          alter vtune dc = $tu_vtune

          * A stop on time plants a breakpoint and changes the time steps, so the run is held first at its point
          * tu_hold (before the settling time at a 10 ps step) and then at each sign change of V(OUTP) - V(OUTN).
          * A resume after the last point starts the run again, so the end is checked before each resume.
          delete all
          stop after $&tu_hold
          tran 10p $&tu_limit 0 10p
          * A stop met on the last point of the previous run holds this one at its first point, and the resume
          * then starts it afresh.
          if length(time) < tu_hold
            resume
          end
          let tu_rises = 0
          let tu_end = time[length(time) - 1]
          while tu_rises < tu_needed & tu_end < tu_finish
            delete all
            stop when outp lt outn
            resume
            let tu_end = time[length(time) - 1]
            if tu_end < tu_finish
              delete all
              stop when outp gt outn
              resume
              let tu_end = time[length(time) - 1]
              * meas counts a rise only where the point before it lies after the settling time
              if tu_end < tu_finish & time[length(time) - 2] ge tu_settle
                let tu_rises = tu_rises + 1
              end
            end
          end
          delete all
          echo "tu_end = $&tu_end"

          * frequency, or the crossings made by the limit
          if tu_rises eq tu_needed
            let tu_diff = v(outp) - v(outn)
            meas tran tu_first when tu_diff=0 rise=1 td=$&tu_settle
            meas tran tu_last when tu_diff=0 rise=$&tu_needed td=$&tu_settle
            let tu_frequency = (tu_needed - 1) / (tu_last - tu_first)
            echo "$tu_b3 $tu_b2 $tu_b1 $tu_b0 $tu_vtune $&tu_frequency" >> tune.txt
          else
            echo "$tu_b3 $tu_b2 $tu_b1 $tu_b0 $tu_vtune short $&tu_rises $&tu_limit" >> tune.txt
          end
          destroy
        end
      end
    end
  end
end
.endc
