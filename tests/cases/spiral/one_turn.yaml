# a single turn, which has no spacing to measure

spiral:
  stack: single
  style: one_piece
  width: 10
  spacing: 5
  inner_diameter: 60
  turns: 1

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
