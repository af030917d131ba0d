# Overlay on designs/scia/design.toml (tests/test_size.py merges it): an out_of_reach entry with
# an empty reason, which the command refuses.
[size.out_of_reach]
noise_uv = "  "
