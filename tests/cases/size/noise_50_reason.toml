# Overlay on designs/scia/design.toml (tests/test_size.py merges it): the target of noise_50.toml
# with its reason, so the command writes the sizing, prints the shortfall and exits 0.
[corners]
names = ["ss_hot"]

[size.targets]
noise_max_uv = 50.0

[size.out_of_reach]
noise_uv = "the kT/C of the two input capacitors alone is 74 uV at 125 C, over the 50 uV target; no ota can remove it"
