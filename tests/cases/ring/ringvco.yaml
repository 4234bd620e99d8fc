# ringvco design of the loader and netlist tests, lengths in um

block: ringvco

ring:
  stages: 4

pair_n:
  type: n
  wiring: differential
  finger_width: 5
  fingers: 2
  length: 0.13
  dummies: 2

pair_p:
  type: p
  finger_width: 2
  fingers: 2
  length: 0.13
  dummies: 2

guard_ring:
  width: 1.0
  contact_pitch: 0.36

varactor:
  finger_width: 1.0
  fingers: 2
  length: 0.5

# one stage's tail: 12 fixed units, 2 diode units and the binary slices, gates switched in the bias cell
tail_mirror:
  unit_finger_width: 2.0
  unit_fingers: 2
  length: 0.5
  pattern: 3T2T3T1RT3T2T303T2T3TR1T3T2T3
  dummies: 2
  ratio: 6
  reference: false

load:
  resistor_width: 0.5
  fixed_length: 4.0
  slice_length: 40
  switch_finger_width: 0.5
  switch_length: 0.13

bias:
  resistor_width: 1.0
  resistor_length: 15
  switch_finger_width: 4
  switch_fingers: 4
