# Cell layouts

Written by `make cells` (`python -m dulow.build --report`): per cell the generator that
made the layout (lclayout first, the klayout.db generator `dulow/layout/gen.py` when
lclayout fails or its result fails the build check), width in 0.48 um sites, area
(row height 3.78 um), and the nearest sg13g2_stdcell cell's area (build times:
build/gds/<cell>.json).
Metal2 = the cell uses Metal2 inside (the LEF must declare it as OBS).
Cells marked (study) are laid out and checked but not in the library views
(recipe status, dulow/cells.py).
Kit DRC / LVS / XOR / abutment results: reports/checks.md (`make check-cells`).

| cell | generator | sites | area um2 | Metal2 | nearest kit cell | kit area um2 | ratio | lclayout failure |
|---|---|---|---|---|---|---|---|---|
| dulow_aoi21_1 | klayout.db | 16 | 29.030 | yes | sg13g2_a21oi_1 | 9.072 | 3.20 | LclayoutError: cells/dulow_aoi21_1/dulow_aoi21_1.cdl: MP0: L=1.0 um does not fit lclayout's fixed gate pitch 0.72 um (max L 0.340 um = pitch - Cnt.a - 2*Cnt.f) |
| dulow_buf_2 | klayout.db | 16 | 29.030 | yes | sg13g2_buf_2 | 9.072 | 3.20 | LclayoutError: cells/dulow_buf_2/dulow_buf_2.cdl: MP0: L=1.0 um does not fit lclayout's fixed gate pitch 0.72 um (max L 0.340 um = pitch - Cnt.a - 2*Cnt.f) |
| dulow_dfrbp_1 | klayout.db | 34 | 61.690 | yes | sg13g2_dfrbp_1 | 52.618 | 1.17 | recipe asks for the klayout.db generator |
| dulow_fa_1 | klayout.db | 49 | 88.906 | yes | - | - | - | LclayoutError: cells/dulow_fa_1/dulow_fa_1.cdl: MP0: L=1.0 um does not fit lclayout's fixed gate pitch 0.72 um (max L 0.340 um = pitch - Cnt.a - 2*Cnt.f) |
| dulow_fill_1 | klayout.db | 1 | 1.814 | no | sg13g2_fill_1 | 1.814 | 1.00 | recipe asks for the klayout.db generator |
| dulow_fill_2 | klayout.db | 2 | 3.629 | no | sg13g2_fill_2 | 3.629 | 1.00 | recipe asks for the klayout.db generator |
| dulow_fill_4 | klayout.db | 4 | 7.258 | no | sg13g2_fill_4 | 7.258 | 1.00 | recipe asks for the klayout.db generator |
| dulow_fill_8 | klayout.db | 8 | 14.515 | no | sg13g2_fill_8 | 14.515 | 1.00 | recipe asks for the klayout.db generator |
| dulow_inv_1 | klayout.db | 6 | 10.886 | no | sg13g2_inv_1 | 5.443 | 2.00 | LclayoutError: cells/dulow_inv_1/dulow_inv_1.cdl: MP0: L=1.0 um does not fit lclayout's fixed gate pitch 0.72 um (max L 0.340 um = pitch - Cnt.a - 2*Cnt.f) |
| dulow_inv_2 | klayout.db | 12 | 21.773 | yes | sg13g2_inv_2 | 7.258 | 3.00 | LclayoutError: cells/dulow_inv_2/dulow_inv_2.cdl: MP0: L=1.0 um does not fit lclayout's fixed gate pitch 0.72 um (max L 0.340 um = pitch - Cnt.a - 2*Cnt.f) |
| dulow_inv_4 | klayout.db | 26 | 47.174 | yes | sg13g2_inv_4 | 10.886 | 4.33 | LclayoutError: cells/dulow_inv_4/dulow_inv_4.cdl: MP0: L=1.0 um does not fit lclayout's fixed gate pitch 0.72 um (max L 0.340 um = pitch - Cnt.a - 2*Cnt.f) |
| dulow_mux2_1 | klayout.db | 32 | 58.061 | yes | sg13g2_mux2_1 | 18.144 | 3.20 | LclayoutError: cells/dulow_mux2_1/dulow_mux2_1.cdl: MP0: L=1.0 um does not fit lclayout's fixed gate pitch 0.72 um (max L 0.340 um = pitch - Cnt.a - 2*Cnt.f) |
| dulow_nand2_1 | klayout.db | 11 | 19.958 | no | sg13g2_nand2_1 | 7.258 | 2.75 | LclayoutError: cells/dulow_nand2_1/dulow_nand2_1.cdl: MP0: L=1.0 um does not fit lclayout's fixed gate pitch 0.72 um (max L 0.340 um = pitch - Cnt.a - 2*Cnt.f) |
| dulow_nand3_1 | klayout.db | 15 | 27.216 | no | sg13g2_nand3_1 | 9.072 | 3.00 | LclayoutError: cells/dulow_nand3_1/dulow_nand3_1.cdl: MP0: L=1.0 um does not fit lclayout's fixed gate pitch 0.72 um (max L 0.340 um = pitch - Cnt.a - 2*Cnt.f) |
| dulow_nor2_1 | klayout.db | 12 | 21.773 | yes | sg13g2_nor2_1 | 7.258 | 3.00 | LclayoutError: cells/dulow_nor2_1/dulow_nor2_1.cdl: MP0: L=1.0 um does not fit lclayout's fixed gate pitch 0.72 um (max L 0.340 um = pitch - Cnt.a - 2*Cnt.f) |
| dulow_oai21_1 | klayout.db | 16 | 29.030 | yes | sg13g2_o21ai_1 | 9.072 | 3.20 | LclayoutError: cells/dulow_oai21_1/dulow_oai21_1.cdl: MP0: L=1.0 um does not fit lclayout's fixed gate pitch 0.72 um (max L 0.340 um = pitch - Cnt.a - 2*Cnt.f) |
| dulow_tiehi | klayout.db | 3 | 5.443 | no | sg13g2_tiehi | 7.258 | 0.75 | lclayout result 3 sites, klayout.db 3 sites: tie, the reproducible klayout.db layout kept |
| dulow_tielo | klayout.db | 3 | 5.443 | no | sg13g2_tielo | 7.258 | 0.75 | lclayout result 3 sites, klayout.db 3 sites: tie, the reproducible klayout.db layout kept |
| dulow_xor2_1 | klayout.db | 28 | 50.803 | yes | sg13g2_xor2_1 | 14.515 | 3.50 | LclayoutError: cells/dulow_xor2_1/dulow_xor2_1.cdl: MP0: L=1.0 um does not fit lclayout's fixed gate pitch 0.72 um (max L 0.340 um = pitch - Cnt.a - 2*Cnt.f) |
| dulow_dfrbp_clff (study, not in the library) | klayout.db | 35 | 63.504 | yes | sg13g2_dfrbp_1 | 52.618 | 1.21 | recipe asks for the klayout.db generator |
| dulow_dfrbp_saff (study, not in the library) | klayout.db | 42 | 76.205 | yes | sg13g2_dfrbp_1 | 52.618 | 1.45 | recipe asks for the klayout.db generator |
| dulow_dfrbp_tg (study, not in the library) | klayout.db | 34 | 61.690 | yes | sg13g2_dfrbp_1 | 52.618 | 1.17 | recipe asks for the klayout.db generator |

Row 3.78 um, site 0.48 um (kit CoreSite).
