* Control section that runs every point of the tuning bench whole, to its run limit, and reads it with the same measures
.control
set num_threads=1
let tu_high = @vdd[dc]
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
          tran 10p $&tu_limit 0 10p
          let tu_diff = v(outp) - v(outn)
          meas tran tu_first when tu_diff=0 rise=1 td=2n
          meas tran tu_last when tu_diff=0 rise=$&tu_needed td=2n
          let tu_frequency = (tu_needed - 1) / (tu_last - tu_first)
          echo "$tu_b3 $tu_b2 $tu_b1 $tu_b0 $tu_vtune $&tu_frequency" >> tune.txt
          destroy
        end
      end
    end
  end
end
.endc
