"""A small SPEF for the nets of reg_flow_gates.v, for tests/test_reg_flow.py, written at test
time (extraction files are never committed)."""

HEAD = """*SPEF "ieee 1481-1999"
*DESIGN "sadmpd_reg"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER []
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
"""

# net and its total wiring in pF, in the name map's order
WIRES = [("word\\[0\\]", "0.00125"), ("w_0_", "0.0021"), ("gain", "0.0004"), ("gain_out", "0.0031"),
         ("csb", "0.0052"), ("sclk", "0.0144"), ("sdi", "0.0009"), ("rstb", "0.0033"), ("sdo", "0.0002")]


def spef_text():
    names = "".join(f"*{index} {net}\n" for index, (net, _) in enumerate(WIRES, 1))
    nets = []
    for index, (_, cap) in enumerate(WIRES, 1):
        connection = "*CONN\n*I _101_:Y O\n" if index == 1 else ""
        nets.append(f"*D_NET *{index} {cap}\n{connection}*END\n")
    return HEAD + "\n*NAME_MAP\n" + names + "\n" + "\n".join(nets)
