# ------------------------------------------------------------------------------
# central_cells.yaml: design file of commit c9e28c8, the cells before the rework
# ------------------------------------------------------------------------------
# The cntbuf block was added later, equal to the design file's, so the case still loads.
# Written by hand until maple size writes it. Lengths in metres with SI prefixes.
kit: ihp-sg13g2
architecture: source_coupled
stages: 11
taps: 4

tuning:
  vctrl:         0.588      # 1.98 ns at tt
  slope:         -1.8       # d ln(period) / d Vctrl there, per V

delay:
  pair:          {w: 2.5u,  l: 0.13u, ng: 1}
  tail:          {w: 16u,   l: 0.25u, ng: 4}
  load_diode:    {w: 2u,    l: 0.13u, ng: 1}
  load_bias:     {w: 8u,    l: 0.13u, ng: 2}

bias:
  ctrl_input:    {w: 2u,    l: 0.5u,  ng: 1}
  ctrl_mirror:   {w: 8u,    l: 0.3u,  ng: 2}
  tail_diode:    {w: 2u,    l: 0.25u, ng: 1}
  replica_tail:  {w: 2u,    l: 0.25u, ng: 1}
  replica_diode: {w: 0.25u, l: 0.13u, ng: 1}
  replica_bias:  {w: 1u,    l: 0.13u, ng: 1}
  degeneration:  {w: 1u,    l: 5.6u,  units: 4}
  floor:         {w: 1u,    l: 44u,   units: 12}

cntbuf:
  input:         {w: 0.5u,  l: 0.13u, ng: 1}
  current:       {w: 1u,    l: 0.25u, ng: 1}
  mirror:        {w: 0.5u,  l: 0.13u, ng: 1}
  inverter_n:    {w: 0.5u,  l: 0.13u, ng: 1}
  inverter_p:    {w: 1u,    l: 0.13u, ng: 1}
  driver_n:      {w: 1u,    l: 0.13u, ng: 1}
  driver_p:      {w: 2u,    l: 0.13u, ng: 1}

interp:
  unit:          {w: 2u,    l: 0.8u}
  segments: 4
  units_per_segment: 2
  dummies: 1
