Generated plots. `make plots` makes sine_tt.png, ramp_tt.png, step_tt.png and inl_tt.png
(benches/plot_spectrum.py, plot_ramp.py, plot_step.py, plot_inl.py) from the power, ramp, step
and static benches' runs of `signoff run signoff/rolid.toml`; each names its generator in its
Description metadata. `make model-sweep` makes model_sweep.png and model_sweep_spectrum.png
(model/sweep.py) from the model bench's parameters of the same run. The committed ones come
from the clean-clone CI run named in the README's Results.
rolid_unary.png, rolid_binary.png, rolid_bias.png, rolid_driver.png and rolid_clkbuf.png are
made by `make layout-png` (layout/plot_layout.py) from the GDS that each leaf's script
layout/CELL.py writes.
