import sys

N = 'sky130_fd_pr__nfet_01v8'
P = 'sky130_fd_pr__pfet_01v8'
LVT = 'sky130_fd_pr__nfet_01v8_lvt'

CODES = 64
UNITS = 16
RING = 2 * UNITS
GROUPS = {'a': range(0, 8), 'b': range(8, 16)}
LOAD_L = 3.35
PAIR_W = 1
CAP_W = 22.4


# FUNCTION
def gray(code):
    return code ^ (code >> 1)


def gray_bit(code, bit):
    return (gray(code) >> bit) & 1


def unit_on_first(code, unit):
    """Unit j sits on the first input while (code + j) mod 32 < 16, so the units leave and
    return in the same order, and each idles for 16 codes on the other input."""
    return (code + unit) % RING < UNITS


def ring_value(code, index):
    """Unit control of ring position 0 to 16; position 16 is the complement of position 0."""
    return unit_on_first(code, index) if index < UNITS else not unit_on_first(code, index - UNITS)


def target_weights(code):
    """Signed unit counts on the first and second inputs that place the phase at code / 64
    of a clock period."""
    quadrant, step = divmod(code, UNITS)
    return [(UNITS - step, step), (-step, UNITS - step),
            (step - UNITS, -step), (step, step - UNITS)][quadrant]


# Each unit between ring positions 0, 8 and 16 follows one of its two neighbours at a
# distance, chosen by one Gray bit: units 4 and 12 on bit 2, the other even units on
# bit 1, the odd units on bit 0.
LEVELS = ((4, 2), (2, 1), (1, 0))


def select_level(index):
    return next((distance, bit) for distance, bit in LEVELS if index % distance == 0)


def select_polarity(index):
    """Value of the selecting Gray bit for which the unit follows its lower neighbour."""
    distance, bit = select_level(index)
    for value in (0, 1):
        if all(ring_value(code, index) == ring_value(code, index - distance if gray_bit(code, bit) == value
                                                      else index + distance) for code in range(CODES)):
            return value
    raise ValueError(f'unit {index} is no multiplexer of its neighbours on Gray bit {bit}')


# NETLIST
class Netlist:
    def __init__(self):
        self.lines = []
        self.devices = []

    def mos(self, name, drain, gate, source, model, w, l, m=1, note=''):
        body = 'vdd' if model == P else 'vss'
        area = w * 0.29
        perimeter = 2 * (w + 0.29)
        line = (f'x{name} {drain} {gate} {source} {body} {model} w={w:g} l={l:g} '
                f'ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}')
        if m > 1:
            line += f' m={m} mult={m}'
        if note:
            line += f' ; {note}'
        self.lines.append(line)
        self.devices.append(('p' if model == P else 'n', drain, gate, source))

    def inverter(self, out, source, width_n=0.42, width_p=0.84, note=''):
        self.mos(f'n_{out}', out, source, 'vss', N, width_n, 0.15, note=note)
        self.mos(f'p_{out}', out, source, 'vdd', P, width_p, 0.15)

    def nand(self, out, first, second, note=''):
        self.mos(f'n_{out}_{first}', out, first, f'{out}_stack', N, 0.84, 0.15, note=note)
        self.mos(f'n_{out}_{second}', f'{out}_stack', second, 'vss', N, 0.84, 0.15)
        self.mos(f'p_{out}_{first}', out, first, 'vdd', P, 0.84, 0.15)
        self.mos(f'p_{out}_{second}', out, second, 'vdd', P, 0.84, 0.15)

    def multiplexer(self, out, bit, high, low, note=''):
        """out is the complement of high while code bit is set and of low while it is clear.
        Each input drives two gates of its own clocked inverter, so a select edge never
        joins two inputs, and with equal inputs the output holds through any skew of the
        select pair."""
        for name, data, enable, disable in (('high', high, f'code{bit}', f'code{bit}_b'),
                                            ('low', low, f'code{bit}_b', f'code{bit}')):
            self.mos(f'p_{out}_{name}', f'{out}_{name}_up', data, 'vdd', P, 0.84, 0.15,
                     note=note if name == 'high' else '')
            self.mos(f'p_{out}_{name}_enable', out, disable, f'{out}_{name}_up', P, 0.84, 0.15)
            self.mos(f'n_{out}_{name}_enable', out, enable, f'{out}_{name}_down', N, 0.42, 0.15)
            self.mos(f'n_{out}_{name}', f'{out}_{name}_down', data, 'vss', N, 0.42, 0.15)


# Ring positions 0 and 8 come from the quadrant parity and Gray bit 3, both buffered in
# both polarities; position 16 is the complement of position 0.
FIXED = {0: ('even_quadrant', 'odd_quadrant'), 8: ('code3_b', 'code3'), 16: ('odd_quadrant', 'even_quadrant')}


def ring_nets(index):
    """(net high while the position is on the first input, its complement)."""
    return FIXED.get(index, (f'to_i{index}', f'to_q{index}'))


SIGNS = {(side, group): (f'flip_{side}_{group}', f'keep_{side}_{group}') for side in 'iq' for group in 'ab'}


def decode():
    net = Netlist()
    lines = net.lines

    lines.append('* CODE BUFFERS')
    for bit in range(5, -1, -1):
        net.inverter(f'code{bit}_b', f'gray{bit}', note='small, one gate load on each code input' if bit == 5 else '')
        net.inverter(f'code{bit}', f'code{bit}_b', 0.84, 1.68, note='up to 16 select gates' if bit == 5 else '')
    lines.append('')

    lines.append('* QUADRANT PARITY')
    lines.append('* The units repeat every two quadrants, so they follow gray5 xor gray4.')
    net.multiplexer('quadrant_parity', 5, 'code4', 'code4_b', note='minimum, the decode is static')
    net.inverter('even_quadrant', 'quadrant_parity', 0.84, 1.68, note='unit 0 and three multiplexer inputs')
    net.inverter('odd_quadrant', 'even_quadrant', 0.84, 1.68)
    lines.append('')

    lines.append('* UNIT CONTROLS')
    lines.append('* Each unit follows one of its two ring neighbours, chosen by one Gray bit. A')
    lines.append('* neighbour that it does not follow never moves in the same step, so each step')
    lines.append('* moves one control.')
    for level, bit in LEVELS:
        for index in range(level, UNITS, 2 * level):
            lower, upper = ring_nets(index - level)[0], ring_nets(index + level)[0]
            first, second = ring_nets(index)
            net.multiplexer(second, bit, *((lower, upper) if select_polarity(index) else (upper, lower)))
            net.inverter(first, second, note='minimum, two switch gates and up to four inputs' if index == 4 else '')
        lines.append('')

    lines.append('* SIGNS')
    lines.append('* Group a flips its first-input sign at codes 24 and 56, where all of its units sit on the')
    lines.append('* second input, and its second-input sign at 40 and 8. Group b follows gray4 and gray5.')
    net.multiplexer('hold_i_a', 3, 'code5', 'code4')
    net.inverter('turn_i_a', 'hold_i_a')
    net.multiplexer('hold_q_a', 3, 'code5', 'code4_b')
    net.inverter('turn_q_a', 'hold_q_a')
    lines.append('* Each pair of sign gates comes from two cross-coupled NAND gates, so one pass')
    lines.append('* pair opens only after the other has closed. An overlap would short the clock')
    lines.append('* pair for its duration, and the phase of every active unit would jump.')
    for side, group, turn, hold in (('i', 'a', 'turn_i_a', 'hold_i_a'), ('q', 'a', 'turn_q_a', 'hold_q_a'),
                                    ('i', 'b', 'code4', 'code4_b'), ('q', 'b', 'code5', 'code5_b')):
        flip, keep = SIGNS[side, group]
        net.nand(keep, turn, flip, note='four 2 um pass gates' if (side, group) == ('i', 'a') else '')
        net.nand(flip, hold, keep)
    lines.append('')
    return net


def core(tag, inputs_i, inputs_q, out_p, out_n):
    out = []
    out.append(f'* {tag.upper()} SIGN SELECT')
    if tag == 'd':
        out.append('* A group flips the polarity of its inputs only while all eight of its')
        out.append('* units sit on the other input, so the flip carries no current.')
    net = Netlist()
    for side, (input_p, input_n) in (('i', inputs_i), ('q', inputs_q)):
        for group in 'ab':
            flip, keep = SIGNS[side, group]
            gate_p, gate_n = f'{tag}_{side}_{group}_p', f'{tag}_{side}_{group}_n'
            note = 'PMOS passes the 1.5 V clock level' if (tag, side, group) == ('d', 'i', 'a') else ''
            net.mos(f'{tag}_keep_{side}_{group}_p', gate_p, flip, input_p, P, 2, 0.15, note=note)
            net.mos(f'{tag}_keep_{side}_{group}_n', gate_n, flip, input_n, P, 2, 0.15)
            net.mos(f'{tag}_flip_{side}_{group}_p', gate_p, keep, input_n, P, 2, 0.15)
            net.mos(f'{tag}_flip_{side}_{group}_n', gate_n, keep, input_p, P, 2, 0.15)
    out += net.lines
    out.append('')
    out.append(f'* {tag.upper()} UNITS')
    if tag == 'd':
        out.append('* Every unit has its own pairs, so each pair carries one unit current and')
        out.append('* the weight is exactly the count of units whatever the pair linearity.')
    net = Netlist()
    for j in range(UNITS):
        group = 'a' if j < 8 else 'b'
        tail = f'{tag}_tail{j}'
        source_i, source_q = f'{tag}_source_i{j}', f'{tag}_source_q{j}'
        to_i, to_q = ring_nets(j)
        labelled = j == 0 and tag == 'd'
        net.mos(f'{tag}_unit{j}', tail, 'nbias', 'vss', LVT, 2, 0.5, m=8,
                note='160 uA, 5 mA for both interpolators' if labelled else '')
        net.mos(f'{tag}_to_i{j}', source_i, to_i, tail, LVT, 2, 0.15)
        net.mos(f'{tag}_to_q{j}', source_q, to_q, tail, LVT, 2, 0.15)
        net.mos(f'{tag}_pair_i{j}_p', out_n, f'{tag}_i_{group}_p', source_i, LVT, PAIR_W, 0.15,
                note='near linear over the 0.6 V input swing' if labelled else '')
        net.mos(f'{tag}_pair_i{j}_n', out_p, f'{tag}_i_{group}_n', source_i, LVT, PAIR_W, 0.15)
        net.mos(f'{tag}_pair_q{j}_p', out_n, f'{tag}_q_{group}_p', source_q, LVT, PAIR_W, 0.15)
        net.mos(f'{tag}_pair_q{j}_n', out_p, f'{tag}_q_{group}_n', source_q, LVT, PAIR_W, 0.15)
    out += net.lines
    out.append('')
    out.append(f'* {tag.upper()} LOADS')
    out.append(f'x{tag}_load_p vdd {out_p} vss sky130_fd_pr__res_high_po_5p73 l={LOAD_L}'
               + (' ; 250 ohm, 0.64 V at full weight' if tag == 'd' else ''))
    out.append(f'x{tag}_load_n vdd {out_n} vss sky130_fd_pr__res_high_po_5p73 l={LOAD_L}')
    out.append(f'x{tag}_smooth_p {out_p} vss sky130_fd_pr__cap_mim_m3_1 w={CAP_W} l={CAP_W}'
               + (' ; 1 pF, a 250 ps pole that rounds the unit edge' if tag == 'd' else ''))
    out.append(f'x{tag}_smooth_n {out_n} vss sky130_fd_pr__cap_mim_m3_1 w={CAP_W} l={CAP_W}')
    out.append('')
    return out


# SWITCH-LEVEL CHECK
# Each net is 0, 1 or X. A net takes a value when every source that conducting or possibly
# conducting channels reach has that value, and it either reaches one through conducting
# channels alone or held that value before (charge). A code bit held at X through its change
# shows every net that can glitch in that step, whatever the skew inside the decode.
X = 'X'


def reached_sources(devices, conducts, fixed):
    """{net: set of source levels that the channels for which conducts() holds connect it
    to}. A source ends a path: two nets that reach one source are not joined through it."""
    parent = {}

    def root(node):
        while parent.get(node, node) != node:
            node = parent[node]
        return node

    ends = []
    for kind, drain, gate, source in devices:
        if not conducts(kind, gate):
            continue
        if drain in fixed or source in fixed:
            ends.append((source, drain) if drain in fixed else (drain, source))
        else:
            a, b = root(drain), root(source)
            if a != b:
                parent[a] = b
    levels = {}
    for node, source in ends:
        if node not in fixed:
            level = fixed[source]
            levels.setdefault(root(node), set()).update((0, 1) if level == X else (level,))
    return lambda node: levels.get(root(node), set())


def settle(devices, inputs, values=None):
    fixed = dict(inputs, vdd=1, vss=0)
    values = dict(values or {}, **fixed)
    nets = {node for _, drain, _, source in devices for node in (drain, source)} - fixed.keys()
    for _ in range(len(devices)):
        def on(kind, gate):
            return values.get(gate, X) == (1 if kind == 'n' else 0)

        def maybe(kind, gate):
            return values.get(gate, X) in (X, 1 if kind == 'n' else 0)

        surely, possibly = reached_sources(devices, on, fixed), reached_sources(devices, maybe, fixed)
        update = {}
        for net in nets:
            strong, weak = surely(net), possibly(net)
            before = values.get(net, X)
            if not weak:
                level = before
            elif len(weak) == 1 and (strong == weak or before in weak):
                level = next(iter(weak))
            else:
                level = X
            if level != before:
                update[net] = level
        if not update:
            return values
        values.update(update)
    raise RuntimeError('the decode does not settle')


def code_inputs(code):
    return {f'gray{bit}': gray_bit(code, bit) for bit in range(6)}


def read(values, code):
    """(first-input flag of each unit, flip flag of each (input, group)); raises where a
    pair of complementary controls is not driven to opposite levels."""
    def pair(high, low):
        levels = values.get(high, X), values.get(low, X)
        if X in levels or levels[0] == levels[1]:
            raise CheckError(f'code {code}: {high} and {low} read {levels[0]} and {levels[1]}')
        return levels[0] == 1

    units = [pair(*ring_nets(unit)) for unit in range(UNITS)]
    signs = {key: pair(*nets) for key, nets in SIGNS.items()}
    return units, signs


class CheckError(Exception):
    pass


def weights(units, signs):
    result = []
    for side, first in (('i', True), ('q', False)):
        result.append(sum(-1 if signs[side, 'a' if unit < 8 else 'b'] else 1
                          for unit in range(UNITS) if units[unit] == first))
    return tuple(result)


def control_nets():
    nets = [net for unit in range(UNITS) for net in ring_nets(unit)]
    return nets + [net for pair in SIGNS.values() for net in pair]


def check(devices):
    """Unit controls and signs of every code, from the decode's transistors. Raises
    CheckError unless every code gives its target weights with the ring's unit order,
    every step (63 to 0 included) moves exactly one unit, a sign changes only where its
    group has no unit on that input before or after, and no control can glitch while
    its step's code bit changes. Returns the table of codes."""
    table = []
    states = []
    for code in range(CODES):
        values = settle(devices, code_inputs(code))
        units, signs = read(values, code)
        if [unit_on_first(code, unit) for unit in range(UNITS)] != units:
            raise CheckError(f'code {code}: units on the first input are not the ring order')
        if weights(units, signs) != target_weights(code):
            raise CheckError(f'code {code}: weights {weights(units, signs)}, wanted {target_weights(code)}')
        states.append(values)
        table.append((code, units, signs))

    watched = control_nets()
    for code in range(CODES):
        after = (code + 1) % CODES
        (_, units, signs), (_, next_units, next_signs) = table[code], table[after]
        moved = [unit for unit in range(UNITS) if units[unit] != next_units[unit]]
        if len(moved) != 1:
            raise CheckError(f'code {code} to {after}: units {moved} move')
        for (side, group), flip in signs.items():
            if flip != next_signs[side, group]:
                first = side == 'i'
                busy = [unit for unit in GROUPS[group] if first in (units[unit], next_units[unit])]
                if busy:
                    raise CheckError(f'code {code} to {after}: sign of {side} in group {group} flips '
                                     f'with units {busy} on it')
        bit = (gray(code) ^ gray(after)).bit_length() - 1
        during = settle(devices, dict(code_inputs(code), **{f'gray{bit}': X}), states[code])
        allowed = set(ring_nets(moved[0])) | {net for key, pair in SIGNS.items()
                                              if signs[key] != next_signs[key] for net in pair}
        glitches = [net for net in watched if during.get(net) == X and net not in allowed]
        if glitches:
            raise CheckError(f'code {code} to {after}: {", ".join(glitches)} can glitch')
    return table


def table_text(table):
    rows = ['code gray   units on the first input  flips (i a, i b, q a, q b)  weights']
    for code, units, signs in table:
        flips = ' '.join(str(int(signs[key])) for key in (('i', 'a'), ('i', 'b'), ('q', 'a'), ('q', 'b')))
        rows.append(f'{code:4d} {gray(code):06b} {"".join(str(int(u)) for u in units)}'
                    f'          {flips}                     {weights(units, signs)}')
    return '\n'.join(rows) + '\n'


# CELL
def cell():
    logic = decode()
    check(logic.devices)
    body = ['.subckt phase_interp i_p i_n q_p q_n gray5 gray4 gray3 gray2 gray1 gray0 d_p d_n e_p e_n nbias vdd vss',
            '* Outputs d_p, d_n, e_p and e_n each run about 50 um to the clock driver.', '']
    body += logic.lines
    body.append('* UNIT CURRENT')
    mirror = Netlist()
    mirror.mos('mirror', 'nbias', 'nbias', 'vss', LVT, 2, 0.5, note='20 uA from the bias leg')
    body += mirror.lines
    body.append('')
    body += core('d', ('i_p', 'i_n'), ('q_p', 'q_n'), 'd_p', 'd_n')
    body.append('* The edge interpolator takes Q as its first input and -I as its second,')
    body.append('* so one code places e exactly 90 degrees after d.')
    body += core('e', ('q_p', 'q_n'), ('i_n', 'i_p'), 'e_p', 'e_n')
    body.append('.ends phase_interp')
    banner = '* Generated by analog/generators/phase_interp.py; edit the generator, not this file.'
    return banner + '\n' + '\n'.join(body) + '\n'


def main(arguments):
    if arguments[:1] == ['--table']:
        print(table_text(check(decode().devices)), end='')
        return
    text = cell()
    target = arguments[0] if arguments else 'analog/phase_interp.sp'
    with open(target, 'w') as handle:
        handle.write(text)


if __name__ == '__main__':
    try:
        main(sys.argv[1:])
    except CheckError as error:
        sys.exit(f'phase_interp decode: {error}')
