from __future__ import annotations

from dataclasses import dataclass, field


@dataclass
class Header:
    """Library conventions read from the shipped tt Liberty header."""
    library: str                      # e.g. sky130_fd_sc_hd__tt_025C_1v80
    time_unit: str                    # "1ns"
    voltage_unit: str                 # "1V"
    current_unit: str                 # "1mA"
    leakage_power_unit: str           # "1nW"
    pulling_resistance_unit: str      # "1kohm"
    capacitive_load_unit: tuple       # (1.0, "pf")
    delay_model: str                  # "table_lookup"
    input_threshold_pct_rise: float
    input_threshold_pct_fall: float
    output_threshold_pct_rise: float
    output_threshold_pct_fall: float
    slew_lower_threshold_pct_rise: float
    slew_lower_threshold_pct_fall: float
    slew_upper_threshold_pct_rise: float
    slew_upper_threshold_pct_fall: float
    slew_derate_from_library: float
    driver_waveform_name: str         # the kit's ("ramp"), not written
    driver_waveform_index_1: list     # slews of the kit's normalized_driver_waveform (index only)
    voltage_map: list                 # [(name, kind)] kind "vdd" or "gnd": values come from the corner
    template_style: str = "del_1_{n1}_{n2}"   # the kit's lu_table_template naming


@dataclass
class PgPin:
    name: str
    pg_type: str                      # primary_power, primary_ground, nwell, pwell
    voltage_name: str
    related_bias_pin: str | None = None
    physical_connection: str | None = None


@dataclass
class Pin:
    name: str
    direction: str                    # input, output
    function: str | None = None
    related_power_pin: str | None = None
    related_ground_pin: str | None = None


@dataclass
class Arc:
    related_pin: str                  # input pin
    pin: str                          # output pin
    timing_sense: str                 # positive_unate, negative_unate
    timing_type: str                  # combinational
    index_1: list                     # kit's input_net_transition index, ns
    index_2: list                     # kit's total_output_net_capacitance index, pF
    when: str | None = None           # the kit's condition on the side inputs, if any


@dataclass
class Cell:
    """A cell's structure as the kit's tt Liberty states it."""
    name: str
    area: float
    footprint: str | None
    pg_pins: list                     # [PgPin]
    pins: list                        # [Pin], in the kit's order
    arcs: list                        # [Arc]

    @property
    def inputs(self) -> list[str]:
        return [p.name for p in self.pins if p.direction == "input"]

    @property
    def outputs(self) -> list[str]:
        return [p.name for p in self.pins if p.direction == "output"]


@dataclass
class Corner:
    name: str                         # tt_025C_1v80
    process: str                      # tt
    vdd: float
    temp: float


@dataclass
class Vector:
    """One CCS output_current vector at (slew, load)."""
    slew: float
    load: float
    reference_time: float             # ns, the input's delay-threshold crossing
    times: list                       # ns, same time base as reference_time
    currents: list                    # mA, positive for rise, negative for fall


@dataclass
class ArcTables:
    arc: Arc
    index_1: list                     # final slews, ns (kit's index widened)
    index_2: list                     # final loads, pF
    cell_rise: list                   # [i_slew][j_load] ns
    cell_fall: list
    rise_transition: list
    fall_transition: list
    output_current_rise: list         # [Vector], one per (slew, load) in index order
    output_current_fall: list
    state: dict = field(default_factory=dict)   # side inputs held while it ran, {pin: 0 or 1}
    when: str | None = None           # the group's condition; written with sdf_cond
    receiver: "PinTables | None" = None   # the group's own receiver tables, from its own state


@dataclass
class PinTables:
    pin: str
    capacitance: float                # pF
    rise_capacitance: float
    fall_capacitance: float
    index_1: list | None              # slews of the receiver tables, ns; None where the model is left out
    receiver_capacitance1_rise: list  # pF per slew
    receiver_capacitance1_fall: list
    receiver_capacitance2_rise: list
    receiver_capacitance2_fall: list


@dataclass
class CellTables:
    cell: Cell
    arcs: list                        # [ArcTables]
    pins: list                        # [PinTables], one per input pin
