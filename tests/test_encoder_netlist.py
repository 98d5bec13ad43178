import pytest

import encoder_netlist as netlist

KIT = """
.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
X0 Q D VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends
.subckt sky130_fd_sc_hd__dfrtn_1 CLK_N D RESET_B VGND VNB VPB VPWR Q
X0 Q D VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends
.subckt sky130_fd_sc_hd__dlclkp_1 CLK GATE VGND VNB VPB VPWR GCLK
X0 GCLK CLK VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends
.subckt sky130_fd_sc_hd__tapvpwrvgnd_1 VGND VPWR
.ends
"""

PORTS = "a[1:0] clk rst_n q[5:0]"
REGISTERS = ["hit_next", "index_next\\[3\\]", "index_next\\[2\\]", "index_next\\[1\\]",
             "index_next\\[0\\]", "multi_next"]


def cdl(supplies=" VSS VDD"):
    lines = [f".SUBCKT sigtag_encoder a[0] a[1] clk rst_n q[0] q[1] q[2] q[3] q[4] q[5]{supplies}",
             "X_1_ a[0] a[1] VSS VSS VDD VDD hit_next sky130_fd_sc_hd__nand2_1",
             "Xgate clk a[1] VSS VSS VDD VDD gclk sky130_fd_sc_hd__dlclkp_1",
             "Xtap VSS VDD sky130_fd_sc_hd__tapvpwrvgnd_1"]
    for bit, d in enumerate(REGISTERS):
        lines += [f"Xq\\[{bit}\\]$_DFF_ gclk {d} rst_n VSS", f"+ VSS VDD VDD q[{bit}] sky130_fd_sc_hd__dfrtp_1"]
        lines += [f"Xf\\[{bit}\\]$_DFF_ gclk {d} rst_n VSS", f"+ VSS VDD VDD f{bit} sky130_fd_sc_hd__dfrtn_1"]
    return "\n".join(lines + [".ENDS sigtag_encoder"]) + "\n"


SPEF = """*C_UNIT 1 PF
*NAME_MAP
*1 hit_next
*2 gclk
*D_NET *1 0.0021
*D_NET *2 0.0050
*D_NET a[0] 0.0010
*D_NET a[1] 0.0012
*D_NET rst_n 0.0040
*D_NET clk 0.0008
*D_NET multi_next 0.0009
""" + "".join(f"*D_NET index_next\\[{bit}\\] 0.0009\n" for bit in range(4)) \
  + "".join(f"*D_NET q[{bit}] 0.0006\n*D_NET f{bit} 0.0004\n" for bit in range(6))


def test_written_netlist_keeps_supply_ports_and_register_inputs():
    text, used, dropped, wired = netlist.convert(cdl(), SPEF, KIT, PORTS)
    assert ".subckt sigtag_encoder a1 a0 clk rst_n q5 q4 q3 q2 q1 q0 vdd vss" in text
    assert "xq1__DFF_ gclk index_next3 rst_n vss vss vdd vdd q1 sky130_fd_sc_hd__dfrtp_1" in text
    assert "cwire_hit_next hit_next vss 2.1000f" in text
    assert dropped == 1 and wired == 23
    assert "sky130_fd_sc_hd__tapvpwrvgnd_1" not in used
    assert netlist.check_netlist(text, KIT) == []


def test_local_supplies_fail_the_check():
    text, *_ = netlist.convert(cdl(), SPEF, KIT, PORTS)
    local = text.replace("q0 vdd vss", "q0")
    assert any("vdd vss" in problem for problem in netlist.check_netlist(local, KIT))


def test_register_input_off_its_pin_fails_the_check():
    text, *_ = netlist.convert(cdl(), SPEF, KIT, PORTS)
    moved = text.replace("gclk multi_next rst_n", "gclk net7 rst_n")
    assert any("multi_next" in problem for problem in netlist.check_netlist(moved, KIT))


def test_missing_falling_sample_fails_the_check():
    text, *_ = netlist.convert(cdl(), SPEF, KIT, PORTS)
    rising = text.replace("hit_next rst_n vss vss vdd vdd f0 sky130_fd_sc_hd__dfrtn_1",
                          "hit_next rst_n vss vss vdd vdd f0 sky130_fd_sc_hd__dfrtp_1")
    problems = netlist.check_netlist(rising, KIT)
    assert any("expected 6 sky130_fd_sc_hd__dfrtn_1 registers, found 5" in problem for problem in problems)


def test_body_pin_on_a_signal_fails_the_check():
    text, *_ = netlist.convert(cdl(), SPEF, KIT, PORTS)
    floating = text.replace("a0 a1 vss vss vdd vdd hit_next", "a0 a1 vss nwell vdd vdd hit_next")
    assert any("VNB" in problem for problem in netlist.check_netlist(floating, KIT))


def test_routed_net_without_spef_entry_is_an_error():
    with pytest.raises(netlist.NetlistError):
        netlist.convert(cdl(), SPEF.replace("*D_NET rst_n 0.0040\n", ""), KIT, PORTS)


def test_unknown_spef_net_is_an_error():
    with pytest.raises(netlist.NetlistError):
        netlist.convert(cdl(), SPEF + "*D_NET stray 0.001\n", KIT, PORTS)


def test_port_mismatch_is_an_error():
    with pytest.raises(netlist.NetlistError):
        netlist.convert(cdl(), SPEF, KIT, "a[1:0] clk q[5:0]")
