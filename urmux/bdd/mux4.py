"""The MUX4 cover of a mapped netlist: a node and the children that only it reads become one MUX4"""

from dataclasses import dataclass

GENERIC_MUX4 = "urmux_bdd_mux4"
# Y = S1 ? (S0 ? A3 : A2) : (S0 ? A1 : A0), the function of urmux_mux4ptl_1 and sg13g2_mux4_1
GENERIC_MUX4_MODEL = f"""module {GENERIC_MUX4} (A0, A1, A2, A3, S0, S1, Y);
  input A0, A1, A2, A3, S0, S1;
  output Y;
  assign Y = S1 ? (S0 ? A3 : A2) : (S0 ? A1 : A0);
endmodule
"""


@dataclass
class Head:
    """A node that becomes a MUX4: its select S1, the select S0 of its pairs, and A0 to A3."""
    s1: str
    s0: str
    inputs: tuple


def cover(instances, shapes, net_of, readers, keep):
    """Choose the MUX4 cells of a netlist.

    instances maps each instance's name to its (low, high, select, output) nets in the order of the
    netlist, shapes gives "wire" or "inverter" for the nodes that --simplify turns into those (None
    otherwise), net_of follows the wires of --simplify, readers counts the instance inputs and
    assignments that read each net, and keep holds the nodes that must stay MUX2 cells (the stronger
    roots). A node is taken parents first; a child joins its MUX4 where only that node reads it and
    it is a plain MUX2 node. S0 is the select of the child taken; where both children could join and
    test different variables, the low child's is taken and the high child stays a MUX2 cell that
    feeds both inputs of its pair, as does every child that does not join.

    Returns (heads by instance name, names of the nodes taken into a head)."""
    by_output = {net_of(fields[3]): name for name, fields in instances.items()}
    # Kahn's order over the instance inputs: a node comes after every node that reads it
    waiting = {name: 0 for name in instances}
    children = {}
    for name, (low, high, _, _) in instances.items():
        if shapes[name] is not None:
            children[name] = []
            continue
        children[name] = [by_output[net_of(net)] for net in (low, high) if net_of(net) in by_output]
        for child in children[name]:
            waiting[child] += 1
    ready = [name for name in instances if waiting[name] == 0]
    heads, taken, done = {}, set(), 0
    while ready:
        name = ready.pop(0)
        done += 1
        for child in children[name]:
            waiting[child] -= 1
            if waiting[child] == 0:
                ready.append(child)
        if name in taken or shapes[name] is not None or name in keep:
            continue
        low, high, select, _ = instances[name]

        def joins(net):
            child = by_output.get(net_of(net))
            return (child is not None and shapes[child] is None and child not in keep and child not in taken
                    and child not in heads and readers.get(net_of(net), 0) == 1)
        pairs = [net for net in (low, high) if joins(net)]
        if not pairs:
            continue
        s0 = net_of(instances[by_output[net_of(pairs[0])]][2])
        pairs = [net for net in pairs if net_of(instances[by_output[net_of(net)]][2]) == s0]
        inputs = []
        for net in (low, high):
            if net in pairs:
                child = by_output[net_of(net)]
                taken.add(child)
                inputs += [instances[child][0], instances[child][1]]
            else:
                inputs += [net, net]
        heads[name] = Head(select, s0, tuple(inputs))
    if done != len(instances):
        raise ValueError("the netlist's nodes read each other in a loop")
    return heads, taken


def inverted(head, s1_inverted, s0_inverted):
    """A0 to A3 of a MUX4 whose S1, S0 or both come inverted: the pairs, and the inputs of each
    pair, swap places."""
    a0, a1, a2, a3 = head.inputs
    if s0_inverted:
        a0, a1, a2, a3 = a1, a0, a3, a2
    if s1_inverted:
        a0, a1, a2, a3 = a2, a3, a0, a1
    return a0, a1, a2, a3
