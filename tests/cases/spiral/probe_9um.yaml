# the first deck probe's geometry

spiral:
  stack: single
  style: one_piece
  width: 9
  spacing: 5
  inner_diameter: 100
  turns: 4

pair_n:
  type: n
  finger_width: 5
  fingers: 30
  length: 0.13
  dummies: 2

pair_p:
  type: p
  finger_width: 5
  fingers: 30
  length: 0.13
  dummies: 2

guard_ring:
  width: 1.0
  contact_pitch: 0.36
