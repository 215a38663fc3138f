"""Pins, functions and timing arcs of the library cells"""

from dataclasses import dataclass, field


@dataclass(frozen=True)
class Arc:
    """A timing arc from one input to the output, with the side states that sensitise it."""

    pin: str
    output: str
    sense: str
    when: str = ""
    sides: tuple = ({},)
    timing: str = "combinational"
    # the key of an arc whose tables are this one's: the same event, timed from the other pin of a
    # legal pair, which crosses half VDD at the same moment
    same_as: str = ""

    @property
    def key(self):
        key = f"{self.pin}_{self.output}_{self.sense}" + (f"_{self.when}" if self.when else "")
        return key if self.timing == "combinational" else f"{key}_{self.timing}"

    @property
    def three_state(self):
        """A three-state arc's side states are fixed by the output edge: the first for the rise
        tables, the second for the fall tables."""
        return self.timing != "combinational"


@dataclass(frozen=True)
class CellSpec:
    name: str
    inputs: tuple
    outputs: dict
    footprint: str
    arcs: tuple = ()
    logic: bool = True
    verilog: dict = field(default_factory=dict)
    three_state: dict = field(default_factory=dict)
    # each input of a legal pair with its partner, both ways: the pair's levels differ on legal
    # inputs and the two switch together
    pairs: dict = field(default_factory=dict)


# A passes when S is low and B when S is high; the unselected input is free, so each data arc has
# two side states. S moves Y only when A and B differ.
MUX_ARCS = (
    Arc("A", "Y", "positive_unate", "", ({"S": 0, "B": 0}, {"S": 0, "B": 1})),
    Arc("B", "Y", "positive_unate", "", ({"S": 1, "A": 0}, {"S": 1, "A": 1})),
    Arc("S", "Y", "positive_unate", "!A&B", ({"A": 0, "B": 1},)),
    Arc("S", "Y", "negative_unate", "A&!B", ({"A": 1, "B": 0},)),
)

# Z follows A while TE_B is low. The enable arc rises with A high and falls with A low; the
# disable arc's rise is Z leaving a low level and its fall Z leaving a high one.
EBUFN_ARCS = (
    Arc("A", "Z", "positive_unate", "", ({"TE_B": 0},)),
    Arc("TE_B", "Z", "negative_unate", "", ({"A": 1}, {"A": 0}), "three_state_enable"),
    Arc("TE_B", "Z", "positive_unate", "", ({"A": 0}, {"A": 1}), "three_state_disable"),
)

# The dual-rail MUX2: X = S ? B : A and X_N = S ? B_N : A_N on pass devices, Y = !X_N and
# Y_N = !X. Each output reads the select pair and one rail of each data pair; every side state is
# legal, so it names both pins of each pair that stands still.
CPL_PAIRS = {"A": "A_N", "A_N": "A", "B": "B_N", "B_N": "B", "S": "S_N", "S_N": "S"}


def cpl_arcs():
    arcs = []
    for output, a, b in (("Y", "A_N", "B_N"), ("Y_N", "A", "B")):
        for pin, select in ((a, 0), (b, 1)):
            other = b if pin == a else a
            sides = tuple({"S": select, "S_N": 1 - select, other: level, CPL_PAIRS[other]: 1 - level}
                          for level in (0, 1))
            arcs.append(Arc(pin, output, "negative_unate", "", sides))
        # with a high and b low, the output follows S, and against S_N; with a low and b high the other way
        for when, side, rising_with_s in ((f"{a}&!{b}", {a: 1, b: 0}, True), (f"!{a}&{b}", {a: 0, b: 1}, False)):
            side = dict(side, **{CPL_PAIRS[a]: 1 - side[a], CPL_PAIRS[b]: 1 - side[b]})
            # S_N falls as S rises, so its arc is the same event: the output edge and each table match
            first = Arc("S", output, "positive_unate" if rising_with_s else "negative_unate", when, (side,))
            arcs += [first, Arc("S_N", output, "negative_unate" if rising_with_s else "positive_unate", when, (side,),
                                same_as=first.key)]
    return tuple(arcs)


CELLS = {
    "urmux_inv_1": CellSpec("urmux_inv_1", ("A",), {"Y": "!A"}, "urmux_inv",
                            (Arc("A", "Y", "negative_unate"),), verilog={"Y": "~A"}),
    "urmux_mux2_1": CellSpec("urmux_mux2_1", ("A", "B", "S"), {"Y": "(!S&A)|(S&B)"}, "urmux_mux2",
                             MUX_ARCS, verilog={"Y": "S ? B : A"}),
    "urmux_mux2ptl_1": CellSpec("urmux_mux2ptl_1", ("A", "B", "S"), {"Y": "(!S&A)|(S&B)"}, "urmux_mux2ptl",
                                MUX_ARCS, verilog={"Y": "S ? B : A"}),
    "urmux_tiehi": CellSpec("urmux_tiehi", (), {"HI": "1"}, "urmux_tiehi", verilog={"HI": "1'b1"}),
    "urmux_tielo": CellSpec("urmux_tielo", (), {"LO": "0"}, "urmux_tielo", verilog={"LO": "1'b0"}),
    "urmux_tap": CellSpec("urmux_tap", (), {}, "urmux_tap", logic=False),
    "urmux_fill_1": CellSpec("urmux_fill_1", (), {}, "urmux_fill", logic=False),
    "urmux_fill_2": CellSpec("urmux_fill_2", (), {}, "urmux_fill", logic=False),
    "urmux_fill_4": CellSpec("urmux_fill_4", (), {}, "urmux_fill", logic=False),
    "urmux_mux2_2": CellSpec("urmux_mux2_2", ("A", "B", "S"), {"Y": "(!S&A)|(S&B)"}, "urmux_mux2",
                             MUX_ARCS, verilog={"Y": "S ? B : A"}),
    "urmux_inv_4": CellSpec("urmux_inv_4", ("A",), {"Y": "!A"}, "urmux_inv",
                            (Arc("A", "Y", "negative_unate"),), verilog={"Y": "~A"}),
    "urmux_buf_2": CellSpec("urmux_buf_2", ("A",), {"Y": "A"}, "urmux_buf",
                            (Arc("A", "Y", "positive_unate"),), verilog={"Y": "A"}),
    "urmux_mux2ptl_2": CellSpec("urmux_mux2ptl_2", ("A", "B", "S"), {"Y": "(!S&A)|(S&B)"}, "urmux_mux2ptl",
                                MUX_ARCS, verilog={"Y": "S ? B : A"}),
    "urmux_mux2tg_1": CellSpec("urmux_mux2tg_1", ("A", "B", "S"), {"Y": "(!S&A)|(S&B)"}, "urmux_mux2tg",
                               MUX_ARCS, verilog={"Y": "S ? B : A"}),
    "urmux_ebufn_2": CellSpec("urmux_ebufn_2", ("A", "TE_B"), {"Z": "A"}, "urmux_ebufn", EBUFN_ARCS,
                              verilog={"Z": "A"}, three_state={"Z": "TE_B"}),
    "urmux_mux2cpl_1": CellSpec("urmux_mux2cpl_1", ("A", "A_N", "B", "B_N", "S", "S_N"),
                                {"Y": "!((S&B_N)|(S_N&A_N))", "Y_N": "!((S&B)|(S_N&A))"}, "urmux_mux2cpl",
                                cpl_arcs(), verilog={"Y": "~((S & B_N) | (S_N & A_N))", "Y_N": "~((S & B) | (S_N & A))"},
                                pairs=CPL_PAIRS),
}


def evaluate(function, state):
    """Evaluate a Liberty function written with ! & | and parentheses on a dict of 0 and 1."""
    text = function.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    names = {name: bool(value) for name, value in state.items()}
    return int(eval(text, {"__builtins__": {}}, names))


def states(inputs):
    """Every input vector as a dict, in binary order."""
    for number in range(2 ** len(inputs)):
        yield {pin: (number >> (len(inputs) - 1 - i)) & 1 for i, pin in enumerate(inputs)}


# The kit cells that the datasheets compare with, characterised the same way on their extracted
# layout, with the kit's pin names.
KIT_MUX_ARCS = (
    Arc("A0", "X", "positive_unate", "", ({"S": 0, "A1": 0}, {"S": 0, "A1": 1})),
    Arc("A1", "X", "positive_unate", "", ({"S": 1, "A0": 0}, {"S": 1, "A0": 1})),
    Arc("S", "X", "positive_unate", "!A0&A1", ({"A0": 0, "A1": 1},)),
    Arc("S", "X", "negative_unate", "A0&!A1", ({"A0": 1, "A1": 0},)),
)
KIT_CELLS = {
    "sg13g2_inv_1": CellSpec("sg13g2_inv_1", ("A",), {"Y": "!A"}, "inv", (Arc("A", "Y", "negative_unate"),)),
    "sg13g2_inv_4": CellSpec("sg13g2_inv_4", ("A",), {"Y": "!A"}, "inv", (Arc("A", "Y", "negative_unate"),)),
    "sg13g2_buf_2": CellSpec("sg13g2_buf_2", ("A",), {"X": "A"}, "buf", (Arc("A", "X", "positive_unate"),)),
    "sg13g2_mux2_1": CellSpec("sg13g2_mux2_1", ("A0", "A1", "S"), {"X": "(!S&A0)|(S&A1)"}, "mux2", KIT_MUX_ARCS),
    "sg13g2_mux2_2": CellSpec("sg13g2_mux2_2", ("A0", "A1", "S"), {"X": "(!S&A0)|(S&A1)"}, "mux2", KIT_MUX_ARCS),
    "sg13g2_ebufn_2": CellSpec("sg13g2_ebufn_2", ("A", "TE_B"), {"Z": "A"}, "ebufn", EBUFN_ARCS,
                               three_state={"Z": "TE_B"}),
}
