# ============================================================================
# test_supply_bench.py    average current, timer deck and block shares
# ============================================================================

import pytest

from tsense import FigureError
from tsense.decks import monitor_line
from tsense.supply_bench import (
    SETTINGS, average_current, block_cells, block_watts, decision_file,
    instance_watts, liberty_pins, netlist_cells, output_ports, power_watts, sensor_deck,
)


def test_known_average():
    # 60 pC in a 70 us window, 2 nA idle for the remaining 930 us
    assert average_current(60.0, 70.0, 0.04, 20.0) == pytest.approx((60.0 + 0.002 * 930.0) / 1000.0)


def test_idle_alone_gives_idle_current():
    assert average_current(0.002 * 70.0, 70.0, 0.04, 20.0) == pytest.approx(0.002)


@pytest.mark.parametrize("window", [0.0, -5.0, 1000.0, 2000.0])
def test_window_outside_the_period_fails(window):
    with pytest.raises(ValueError):
        average_current(60.0, window, 0.04, 20.0)


def test_decisions_become_levels_in_order():
    assert decision_file([1.2, 0.0, 0.7, 0.5], 1.2) == "1\n0\n1\n0\n"
    assert decision_file([0.0, 1.2], 1.2) == "0\n1\n"


REPORT = """Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             6.04e-06   1.63e-08   5.68e-08   6.12e-06  89.7%
----------------------------------------------------------------
Total                  6.16e-06   5.69e-07   9.03e-08   6.82e-06 100.0%
"""


def test_total_power_is_the_last_column():
    assert power_watts(REPORT) == pytest.approx(6.82e-06)


def test_missing_total_fails():
    with pytest.raises(FigureError):
        power_watts(REPORT.replace("Total ", "Sum "))


def test_zero_power_fails():
    with pytest.raises(FigureError):
        power_watts(REPORT.replace("6.82e-06 100.0%", "0.00e+00 100.0%"))


# ---------------------------------------------------------------- timer deck
def test_deck_settings_line():
    assert monitor_line({"periodic": 1, "persist": 0, "warn_level": 761}) == \
        ".param periodic = 1 persist = 0 warn_level = 761\n"


def test_sensor_deck_lets_the_timer_start_the_reading():
    deck = sensor_deck("corner.lib", "cells.spice")
    assert SETTINGS["periodic"] == 1
    assert monitor_line(SETTINGS) in deck
    assert ".param periodic = 0 " not in deck
    assert "vstart   start_source  0      0\n" in deck
    assert "{start_time + 1.5u}" not in deck
    assert "tran 100n 95.0u" in deck


# ---------------------------------------------------------------- block shares
LIBERTY = """
library (tiny) {
  cell (sg13g2_inv_1) {
    pin (Y) { direction : "output"; function : "!A"; timing () { related_pin : "A"; } }
    pin (A) { direction : "input"; capacitance : 0.003; }
  }
  cell (sg13g2_and2_1) {
    pin (X) { direction : "output"; }
    pin (A) { direction : input; }
    pin (B) { direction : input; }
  }
  cell (sg13g2_dfrbpq_1) {
    pin (Q) { direction : "output"; internal_power () { related_pin : "CLK"; } }
    pin (CLK) { clock : true; direction : "input"; }
    pin (D) { direction : "input"; }
    pin (RESET_B) { direction : "input"; }
  }
  cell (sg13g2_lgcp_1) {
    pin (GCLK) { direction : "output"; }
    pin (CLK) { clock : true; direction : "input"; }
    pin (GATE) { direction : "input"; }
  }
}
"""

NETLIST = """
module sensor_controller(clk, rst_n, start, periodic, flag, bus);
  input clk;
  output flag;
  output [1:0] bus;
  sg13g2_inv_1 _01_ (
    .A(\\timer.count[0] ),
    .Y(_10_)
  );
  sg13g2_dfrbpq_1 _02_ (
    .CLK(clk),
    .D(_10_),
    .Q(\\timer.count[0] ),
    .RESET_B(rst_n)
  );
  sg13g2_inv_1 _03_ (
    .A(periodic),
    .Y(_11_)
  );
  sg13g2_and2_1 _04_ (
    .A(\\timer.count[0] ),
    .B(_11_),
    .X(_12_)
  );
  sg13g2_and2_1 _05_ (
    .A(_12_),
    .B(start),
    .X(start_request)
  );
  sg13g2_dfrbpq_1 _06_ (
    .CLK(clk),
    .D(start_request),
    .Q(busy),
    .RESET_B(rst_n)
  );
  sg13g2_lgcp_1 \\monitor_gate.gate  (
    .CLK(clk),
    .GATE(busy),
    .GCLK(\\monitor.clk )
  );
  sg13g2_dfrbpq_1 _07_ (
    .CLK(\\monitor.clk ),
    .D(_13_),
    .Q(flag),
    .RESET_B(rst_n)
  );
  sg13g2_and2_1 _08_ (
    .A(busy),
    .B(flag),
    .X(_13_)
  );
  sg13g2_inv_1 _09_ (
    .A(busy),
    .Y(bus[0])
  );
  sg13g2_and2_1 _0a_ (
    .A(busy),
    .B(\\timer.count[0] ),
    .X(bus[1])
  );
endmodule
"""


def test_liberty_pins_read_direction_and_clock():
    pins = liberty_pins(LIBERTY)
    assert pins["sg13g2_and2_1"] == {"X": (True, False), "A": (False, False), "B": (False, False)}
    assert pins["sg13g2_dfrbpq_1"]["CLK"] == (False, True)
    assert pins["sg13g2_dfrbpq_1"]["Q"] == (True, False)


def test_liberty_pin_without_direction_fails():
    with pytest.raises(FigureError):
        liberty_pins(LIBERTY.replace('pin (B) { direction : input; }', 'pin (B) { capacitance : 0.002; }'))


def test_netlist_cells_strip_escapes():
    cells = netlist_cells(NETLIST)
    assert len(cells) == 11
    assert cells[1] == ("sg13g2_dfrbpq_1", "_02_",
                        {"CLK": "clk", "D": "_10_", "Q": "timer.count[0]", "RESET_B": "rst_n"})
    assert cells[6][1] == "monitor_gate.gate"
    assert output_ports(NETLIST) == ["flag", "bus[0]", "bus[1]"]


def test_blocks_grow_from_named_nets_and_gates():
    owner = block_cells(netlist_cells(NETLIST), liberty_pins(LIBERTY), output_ports(NETLIST))
    assert {name for name, block in owner.items() if block == "timer"} == {"_01_", "_02_", "_03_", "_04_", "_05_"}
    assert {name for name, block in owner.items() if block == "monitor"} == {"monitor_gate.gate", "_07_", "_08_"}
    assert not {"_06_", "_09_", "_0a_"} & set(owner)


def test_unknown_cell_fails():
    with pytest.raises(FigureError):
        block_cells(netlist_cells(NETLIST.replace("sg13g2_inv_1 _09_", "sg13g2_inv_4 _09_")),
                    liberty_pins(LIBERTY), output_ports(NETLIST))


INSTANCES = """     Internal    Switching      Leakage        Total
        Power        Power        Power        Power (Watts)
----------------------------------------------------
 9.221385e-08 4.702997e-09 5.432984e-10 9.746014e-08 _02_
 1.628502e-08 2.610666e-10 3.796014e-10 1.692569e-08 monitor_gate.gate
 1.000000e-09 0.000000e+00 1.000000e-10 1.100000e-09 _06_
"""


def test_instance_watts_take_the_total_column():
    assert instance_watts(INSTANCES) == {"_02_": pytest.approx(9.746014e-08),
                                         "monitor_gate.gate": pytest.approx(1.692569e-08),
                                         "_06_": pytest.approx(1.1e-09)}


def test_block_watts_add_up_by_block():
    owner = {"_02_": "timer", "monitor_gate.gate": "monitor"}
    shares = block_watts(1.155e-07, instance_watts(INSTANCES), owner, ["_02_", "monitor_gate.gate", "_06_"])
    assert shares["timer"] == pytest.approx(9.746014e-08)
    assert shares["monitor"] == pytest.approx(1.692569e-08)
    assert shares[None] == pytest.approx(1.1e-09)


def test_block_watts_need_every_cell():
    with pytest.raises(FigureError):
        block_watts(1.155e-07, instance_watts(INSTANCES), {}, ["_02_", "monitor_gate.gate", "_06_", "_07_"])


def test_block_watts_need_the_total():
    with pytest.raises(FigureError):
        block_watts(2.0e-07, instance_watts(INSTANCES), {}, ["_02_", "monitor_gate.gate", "_06_"])
