# Deliberately garbled template for tests/test_template.py: an unclosed table header and a
# value with no quotes, which no TOML reader accepts.
kit = "ihp-sg13g2"

[row
height = 3.78
site = CoreSite
