def build(cell, p):
    raise RuntimeError("deliberate failure in a layout source (test case)")
