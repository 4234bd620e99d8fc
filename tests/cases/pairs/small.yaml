# small pairs for fast tests, lengths in um

spiral:
  stack: single
  style: one_piece
  width: 15
  spacing: 5
  inner_diameter: 90
  turns: 4

pair_n:
  type: n
  finger_width: 2
  fingers: 4
  length: 0.13
  dummies: 1

pair_p:
  type: p
  finger_width: 2
  fingers: 4
  length: 0.2
  dummies: 0

guard_ring:
  width: 1.0
  contact_pitch: 0.36
