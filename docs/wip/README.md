# Work in progress (not part of the build)

- The negotiated-congestion router that was kept here as `negotiate_fallback.patch` is now in
  `dulow/layout/gen.py` (`Gen.negotiate`, recipe `[layout] router = "negotiated"`): it routes
  `dulow_dfrbp_1`, `dulow_dfrbp_tg` and `dulow_dfrbp_saff` kit-DRC/LVS clean.
- Left: `dulow_dfrbp_clff` does not converge (best passes over the first column orders and
  spreads leave 1-7 shared grid nodes or drawn-shape conflicts, mostly Metal2 via pads on
  adjacent Metal2 tracks at the same height: the 0.29 um square Metal2 pad uses the M2.c1 end
  enclosure on all four sides, so two such vias 0.48 um apart are 0.19 um < M2.b apart). Ideas:
  M2.c1 on two opposite sides only (a 0.20 x 0.29 um pad), or incremental passes that do not
  get stuck (`DULOW_PF_INCREMENTAL=1` reroutes only the conflicting nets; faster passes, but it
  stalled on dulow_dfrbp_tg).
