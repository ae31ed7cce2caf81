# Brief S3, post-layout sizing (dulow/sizing_post.py). The search part (`make sizing`, or alone
# `python -m dulow.sizing --search-post`, about 10 CPU-minutes) lays out, checks (kit DRC, LVS),
# extracts and measures the best schematic inverter candidates and stores their numbers in
# dulow/sizing_choice.toml [postlayout]. The build part: reports/sizing.md re-simulates the chosen
# inverter from the library's extraction (about 10 ngspice CPU-s), so the sizing numbers
# (mk/devices.mk) also wait for build/pex/dulow_inv_1.spice.
$(SIZING_EVAL): $(BUILD)/pex/dulow_inv_1.spice dulow/sizing_post.py
