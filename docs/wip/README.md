# Work in progress (not part of the build)

- `negotiate_fallback.patch` (against `dulow/layout/gen.py`): a negotiated-congestion
  (PathFinder-style) fallback router with span-aware column orders. It routes
  `dulow_dfrbp_tg` at 43 sites with a kit LVS match, but the kit DRC still finds one V1.a
  (Via1 size: two same-net vias about 10 nm apart merge) and the build takes ~38 s (limit 30 s).
  The 18 library cells are unchanged by it. Finish: keep vias a Via1 spacing apart or merge
  them, make the order search cheaper, then try `dulow_dfrbp_clff` (issue 6).
