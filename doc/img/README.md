Generated plots, made by `make plots` (benches/plot_spectrum.py and benches/plot_ramp.py) from
the power and ramp benches' runs of `signoff run signoff/rolid.toml`; each PNG names its
generator in its Description metadata. Run that made the committed ones: named in the README's
Results.
rolid_unary.png is made by `make layout-png` (layout/plot_layout.py) from the GDS that
layout/rolid_unary.py writes.
