lcvco tuning: every code at VTUNE = 0 and 1.2 V, each started near its final amplitude
VDD vdd 0 {vdd}
VEN en 0 {vdd}
VTUNE vtune 0 0
VB0 b0 0 0
VB1 b1 0 0
VB2 b2 0 0
VB3 b3 0 0
Xdut vdd 0 en vtune b0 b1 b2 b3 outp outn lcvco
CLP outp 0 20f
CLN outn 0 20f

* about 0.5 V across the tank at 0.1 ns, near the final swing
IKICK outn outp pulse(0 10m 100p 10p 10p 80p 1)

.control
set num_threads=1
let tu_high = @vdd[dc]
* each point reads 10 whole cycles after 2 ns of settling, which 8.5 ns holds down to 1.8 GHz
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
          tran 10p 8.5n 0 10p
          let tu_diff = v(outp) - v(outn)
          meas tran tu_first when tu_diff=0 rise=1 td=2n
          meas tran tu_last when tu_diff=0 rise=11 td=2n
          let tu_frequency = 10 / (tu_last - tu_first)
          echo "$tu_b3 $tu_b2 $tu_b1 $tu_b0 $tu_vtune $&tu_frequency" >> tune.txt
          destroy
        end
      end
    end
  end
end
.endc
.end
