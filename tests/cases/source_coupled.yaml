# ------------------------------------------------------------------------------
# source_coupled.yaml: design file of commit 4a39982, the last source-coupled cells
# ------------------------------------------------------------------------------
# Attempt 2 of the rework with the counter-clock buffer; kept for the side-by-side of both cells.
kit: ihp-sg13g2
architecture: source_coupled
stages: 11
taps: 4

# 1.98 ns point at tt on the extracted cells with the wiring estimate, from make extracted-tune
# of commit c222992; the slope of ln(period) is read between the sweep points around it
tuning:
  vctrl:         0.589      # V
  slope:         -2.15      # per V

delay:
  pair:          {w: 2.5u,   l: 0.2u,   ng: 1}
  tail:          {w: 16u,    l: 0.25u,  ng: 4}
  load_diode:    {w: 1.5u,   l: 0.13u,  ng: 1}
  load_bias:     {w: 8u,     l: 0.26u,  ng: 2}

bias:
  ctrl_input:    {w: 3u,     l: 0.5u,   ng: 1}
  ctrl_mirror:   {w: 8u,     l: 0.3u,   ng: 2}
  tail_diode:    {w: 2u,     l: 0.25u,  ng: 1}
  replica_tail:  {w: 2u,     l: 0.25u,  ng: 1}
  replica_diode: {w: 0.25u,  l: 0.13u,  ng: 1}
  replica_bias:  {w: 1u,     l: 0.26u,  ng: 1}
  degeneration:  {w: 1u,     l: 5.6u,   units: 1}
  floor:         {w: 1u,     l: 44u,    units: 12}

cntbuf:
  input:         {w: 0.5u,   l: 0.13u,  ng: 1}
  current:       {w: 1u,     l: 0.25u,  ng: 1}
  mirror:        {w: 0.5u,   l: 0.13u,  ng: 1}
  inverter_n:    {w: 0.5u,   l: 0.13u,  ng: 1}
  inverter_p:    {w: 1u,     l: 0.13u,  ng: 1}
  driver_n:      {w: 1u,     l: 0.13u,  ng: 1}
  driver_p:      {w: 2u,     l: 0.13u,  ng: 1}

interp:
  unit:          {w: 1u,     l: 0.5u}
  segments: 4
  units_per_segment: 2
  dummies: 1
