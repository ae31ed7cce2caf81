# Cell layouts

Written by `make cells` (`python -m dulow.build --report`): per cell the generator that
made the layout (lclayout first, the klayout.db generator `dulow/layout/gen.py` when
lclayout fails or its result fails the build check), width in 0.48 um sites, area
(row height 3.78 um), build time, and the nearest sg13g2_stdcell cell's area.
Metal2 = the cell uses Metal2 inside (the LEF must declare it as OBS).
Kit DRC / LVS / XOR / abutment results: reports/checks.md (`make check-cells`).

| cell | generator | sites | area um2 | time s | Metal2 | nearest kit cell | kit area um2 | ratio | lclayout failure |
|---|---|---|---|---|---|---|---|---|---|
| dulow_aoi21_1 | klayout.db | 5 | 9.072 | 1.89 | no | sg13g2_a21oi_1 | 9.072 | 1.00 | lclayout result 6 sites, klayout.db 5 sites: smaller kept |
| dulow_buf_2 | klayout.db | 5 | 9.072 | 1.33 | no | sg13g2_buf_2 | 9.072 | 1.00 | lclayout result 6 sites, klayout.db 5 sites: smaller kept |
| dulow_fa_1 | klayout.db | 22 | 39.917 | 9.37 | yes | - | - | - | LclayoutError: dulow_fa_1: lclayout did not finish in 6 s |
| dulow_fill_1 | klayout.db | 1 | 1.814 | 0.01 | no | sg13g2_fill_1 | 1.814 | 1.00 | recipe asks for the klayout.db generator |
| dulow_fill_2 | klayout.db | 2 | 3.629 | 0.01 | no | sg13g2_fill_2 | 3.629 | 1.00 | recipe asks for the klayout.db generator |
| dulow_fill_4 | klayout.db | 4 | 7.258 | 0.01 | no | sg13g2_fill_4 | 7.258 | 1.00 | recipe asks for the klayout.db generator |
| dulow_fill_8 | klayout.db | 8 | 14.515 | 0.01 | no | sg13g2_fill_8 | 14.515 | 1.00 | recipe asks for the klayout.db generator |
| dulow_inv_1 | klayout.db | 3 | 5.443 | 0.79 | no | sg13g2_inv_1 | 5.443 | 1.00 | lclayout result 3 sites, klayout.db 3 sites: tie, the reproducible klayout.db layout kept |
| dulow_inv_2 | klayout.db | 4 | 7.258 | 1.18 | no | sg13g2_inv_2 | 7.258 | 1.00 | lclayout result 5 sites, klayout.db 4 sites: smaller kept |
| dulow_inv_4 | klayout.db | 6 | 10.886 | 1.82 | no | sg13g2_inv_4 | 10.886 | 1.00 | lclayout result 8 sites, klayout.db 6 sites: smaller kept |
| dulow_mux2_1 | klayout.db | 10 | 18.144 | 6.34 | yes | sg13g2_mux2_1 | 18.144 | 1.00 | LclayoutError: dulow_mux2_1: lclayout did not finish in 6 s |
| dulow_nand2_1 | klayout.db | 4 | 7.258 | 1.32 | no | sg13g2_nand2_1 | 7.258 | 1.00 | lclayout result 5 sites, klayout.db 4 sites: smaller kept |
| dulow_nand3_1 | klayout.db | 5 | 9.072 | 2.02 | no | sg13g2_nand3_1 | 9.072 | 1.00 | PostpassError: dulow_nand3_1: Metal1 island at (1310,2390;1570,2650) is below M1.d 0.09 um2 and cannot grow |
| dulow_nor2_1 | klayout.db | 4 | 7.258 | 1.27 | no | sg13g2_nor2_1 | 7.258 | 1.00 | lclayout result 5 sites, klayout.db 4 sites: smaller kept |
| dulow_oai21_1 | klayout.db | 5 | 9.072 | 2.16 | no | sg13g2_o21ai_1 | 9.072 | 1.00 | PostpassError: dulow_oai21_1: Metal1 island at (1310,1130;1570,1390) is below M1.d 0.09 um2 and cannot grow |
| dulow_tiehi | klayout.db | 3 | 5.443 | 1.01 | no | sg13g2_tiehi | 7.258 | 0.75 | lclayout result 3 sites, klayout.db 3 sites: tie, the reproducible klayout.db layout kept |
| dulow_tielo | klayout.db | 3 | 5.443 | 0.82 | no | sg13g2_tielo | 7.258 | 0.75 | lclayout result 3 sites, klayout.db 3 sites: tie, the reproducible klayout.db layout kept |
| dulow_xor2_1 | klayout.db | 8 | 14.515 | 6.35 | yes | sg13g2_xor2_1 | 14.515 | 1.00 | LclayoutError: dulow_xor2_1: lclayout did not finish in 6 s |

Row 3.78 um, site 0.48 um (kit CoreSite).
