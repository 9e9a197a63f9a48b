Symbols for tests/test_symbol.py, each the committed xschem/similarity.sym with one change
made by sed or a line swap: pin_removed.sym (IX deleted), pin_renamed.sym (IB as IBIAS),
pin_direction.sym (IOUT as an input), pin_extra.sym (an NS pin added) and pin_order.sym (the
INP and INN boxes swapped).
