# Overlay on designs/scia/design.toml (tests/test_size.py merges it): a pair length that is not a
# base length of the tables, which the command refuses.
[size.roles.pair]
l_um = 0.45
