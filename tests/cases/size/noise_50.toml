# Overlay on designs/scia/design.toml (tests/test_size.py merges it): a noise target of 50 uV,
# under the kT/C of the two C1 alone (74 uV at 125 C), so no sizing can meet it. One corner
# keeps the run short.
[corners]
names = ["ss_hot"]

[size.targets]
noise_max_uv = 50.0
