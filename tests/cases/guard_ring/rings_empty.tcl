# Rings of a block
# with no ring named
