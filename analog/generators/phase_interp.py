import sys


# GRAY-CODE PRIME COVER
def gray(b): return b ^ (b>>1)
def primes(ones, n=6):
    # cubes as (value, mask) mask bit=1 means don't care
    cubes=set((m,0) for m in ones)
    allp=set()
    while cubes:
        nxt=set(); used=set()
        cl=list(cubes)
        for a in cl:
            for c in cl:
                if a[1]==c[1]:
                    d=a[0]^c[0]
                    if d and (d&(d-1))==0:
                        nxt.add((a[0]&~d,a[1]|d)); used.add(a); used.add(c)
        allp|=cubes-used
        cubes=nxt
    return allp
def inc(c,m): return (m & ~c[1]) == c[0]
def cover(f):
    ones=[gray(b) for b in range(64) if f(b)]
    p=sorted(primes(ones))
    pairs=[(gray(b),gray((b+1)%64)) for b in range(64) if f(b) and f((b+1)%64)]
    need=[('m',m) for m in ones]+[('p',a,c) for a,c in pairs]
    def covers(c,x):
        return inc(c,x[1]) if x[0]=='m' else (inc(c,x[1]) and inc(c,x[2]))
    chosen=[]; left=list(need)
    while left:
        best=max(p,key=lambda c:(sum(covers(c,x) for x in left), bin(c[1]).count('1')))
        chosen.append(best); left=[x for x in left if not covers(best,x)]
    return chosen


# NETLIST

N = 'sky130_fd_pr__nfet_01v8'
P = 'sky130_fd_pr__pfet_01v8'
LVT = 'sky130_fd_pr__nfet_01v8_lvt'

def mos(name, d, g, s, b, model, w, l, m=1, note=''):
    a = w * 0.29
    p = 2 * (w + 0.29)
    line = f'x{name} {d} {g} {s} {b} {model} w={w:g} l={l:g} ad={a:.4g} as={a:.4g} pd={p:.4g} ps={p:.4g}'
    if m > 1:
        line += f' m={m} mult={m}'
    if note:
        line += f' ; {note}'
    return line

def literal(bit, value):
    # value 1 -> true code bit
    return f'code{bit}' if value else f'code{bit}_b'

def cube_literals(cube):
    v, mask = cube
    return [literal(k, (v >> k) & 1) for k in range(5, -1, -1) if not (mask >> k) & 1]

lines = []
count = {'n': 0}
def uid(prefix):
    count['n'] += 1
    return f'{prefix}{count["n"]}'

def nand(out, ins, note=''):
    # series NMOS, parallel PMOS
    k = len(ins)
    wn = {1: 0.42, 2: 0.64, 3: 0.84, 4: 1.0, 5: 1.2}[k]
    chain = out
    for i, x in enumerate(ins):
        nxt = 'vss' if i == k - 1 else uid('stack')
        lines.append(mos(uid('n'), chain, x, nxt, 'vss', N, wn, 0.15))
        chain = nxt
    for x in ins:
        lines.append(mos(uid('p'), out, x, 'vdd', 'vdd', P, 0.42, 0.15))

def nor(out, ins):
    k = len(ins)
    wp = {1: 0.84, 2: 1.26, 3: 1.68}[k]
    chain = 'vdd'
    for i, x in enumerate(ins):
        nxt = out if i == k - 1 else uid('stack')
        lines.append(mos(uid('p'), nxt, x, chain, 'vdd', P, wp, 0.15))
        chain = nxt
    for x in ins:
        lines.append(mos(uid('n'), out, x, 'vss', 'vss', N, 0.42, 0.15))

def inv(out, x, wn=0.42, wp=0.84):
    lines.append(mos(uid('n'), out, x, 'vss', 'vss', N, wn, 0.15))
    lines.append(mos(uid('p'), out, x, 'vdd', 'vdd', P, wp, 0.15))


def m_of(b):
    r = b % 32
    return r if r < 16 else 31 - r

below = {t: cover(lambda b, t=t: m_of(b) < t) for t in range(1, 16)}
terms = {}
for t in below:
    for c in below[t]:
        if c not in terms:
            terms[c] = f'term{len(terms)}'

body = []
body.append('.subckt phase_interp i_p i_n q_p q_n gray5 gray4 gray3 gray2 gray1 gray0 d_p d_n e_p e_n nbias vdd vss')
body.append('* Outputs d_p, d_n, e_p and e_n each run about 50 um to the clock driver.')
body.append('')
body.append('* CODE BUFFERS')
lines = []
for k in range(5, -1, -1):
    inv(f'code{k}_b', f'gray{k}')
    inv(f'code{k}', f'code{k}_b', 0.84, 1.68)
lines[0] += ' ; small, one gate load on each code input'
lines[2] += ' ; drives about a dozen gates'
body += lines
body.append('')
body.append('* POSITION IN QUADRANT')
body.append('* gray3..gray0 count up in even quadrants and down in odd ones. belowN is')
body.append('* high while that count is under N. Each pair of neighbouring codes that')
body.append('* keeps belowN high shares one product term, so no enable glitches.')
lines = []
for c, name in terms.items():
    nand(name + '_b', cube_literals(c))
lines[0] += ' ; the decode is static, so minimum speed is enough'
for t, cs in below.items():
    nand(f'below{t}', [terms[c] + '_b' for c in cs])
body += lines
body.append('')
body.append('* QUADRANT PARITY')
lines = []
def aoi22(out, a1, a2, b1, b2):
    na, nb = uid('stack'), uid('stack')
    lines.append(mos(uid('n'), out, a1, na, 'vss', N, 0.84, 0.15))
    lines.append(mos(uid('n'), na, a2, 'vss', 'vss', N, 0.84, 0.15))
    lines.append(mos(uid('n'), out, b1, nb, 'vss', N, 0.84, 0.15))
    lines.append(mos(uid('n'), nb, b2, 'vss', 'vss', N, 0.84, 0.15))
    pm = uid('stack')
    lines.append(mos(uid('p'), pm, a1, 'vdd', 'vdd', P, 1.26, 0.15))
    lines.append(mos(uid('p'), pm, a2, 'vdd', 'vdd', P, 1.26, 0.15))
    lines.append(mos(uid('p'), out, b1, pm, 'vdd', P, 1.26, 0.15))
    lines.append(mos(uid('p'), out, b2, pm, 'vdd', P, 1.26, 0.15))
def aoi21(out, a1, a2, b):
    na = uid('stack')
    lines.append(mos(uid('n'), out, a1, na, 'vss', N, 0.84, 0.15))
    lines.append(mos(uid('n'), na, a2, 'vss', 'vss', N, 0.84, 0.15))
    lines.append(mos(uid('n'), out, b, 'vss', 'vss', N, 0.42, 0.15))
    pm = uid('stack')
    lines.append(mos(uid('p'), pm, a1, 'vdd', 'vdd', P, 1.26, 0.15))
    lines.append(mos(uid('p'), pm, a2, 'vdd', 'vdd', P, 1.26, 0.15))
    lines.append(mos(uid('p'), out, b, pm, 'vdd', P, 1.26, 0.15))
aoi22('odd', 'code5', 'code4', 'code5_b', 'code4_b')
aoi22('even', 'code5', 'code4_b', 'code5_b', 'code4')
body += lines
body.append('')
body.append('* UNIT ENABLES')
body.append('* Unit j sits on the first input while (code + j) mod 32 < 16, so units leave')
body.append('* and return in the same order and each idles for 16 codes on the other input.')
lines = []
lines.append('* unit 0 follows the parity, unit 8 the midpoint of the count')
for j in range(16):
    if j == 0:
        continue
    if j == 8:
        inv('to_q8', 'below8')
        inv('to_i8', 'to_q8')
        continue
    if j < 8:
        aoi21(f'to_q{j}', 'even', f'below{16 - j}', f'below{j}')
    else:
        aoi21(f'to_q{j}', 'odd', f'below{j}', f'below{16 - j}')
    inv(f'to_i{j}', f'to_q{j}')
body += lines
body.append('')
body.append('* SIGNS')
body.append('* Group a (units 0 to 7) flips its first-input sign at codes 20 and 56 and')
body.append('* its second-input sign at 36 and 8; group b follows gray4 and gray5.')
lines = []
nand('flip_i_a_t1', ['code4', 'code3_b'])
nand('flip_i_a_t2', ['code5', 'code3'])
nand('flip_i_a_t3', ['code4', 'code2'])
nand('flip_i_a', ['flip_i_a_t1', 'flip_i_a_t2', 'flip_i_a_t3'])
inv('keep_i_a', 'flip_i_a')
nand('flip_q_a_t1', ['code4_b', 'code3_b'])
nand('flip_q_a_t2', ['code5', 'code3'])
nand('flip_q_a_t3', ['code5', 'code2'])
nand('flip_q_a', ['flip_q_a_t1', 'flip_q_a_t2', 'flip_q_a_t3'])
inv('keep_q_a', 'flip_q_a')
inv('keep_i_b', 'code4')
inv('flip_i_b', 'keep_i_b')
inv('keep_q_b', 'code5')
inv('flip_q_b', 'keep_q_b')
body += lines
body.append('')
body.append('* UNIT CURRENT')
body.append(mos('mirror', 'nbias', 'nbias', 'vss', 'vss', LVT, 2, 0.5, note='20 uA from the bias leg'))
body.append('')

def core(tag, inputs_i, inputs_q, out_p, out_n):
    out = []
    out.append(f'* {tag.upper()} SIGN SELECT')
    if tag == 'd':
        out.append('* A group flips the polarity of its inputs only while all eight of its')
        out.append('* units sit on the other input, so the flip carries no current.')
    for side, (inp, inn) in (('i', inputs_i), ('q', inputs_q)):
        for group in 'ab':
            gp, gn = f'{tag}_{side}_{group}_p', f'{tag}_{side}_{group}_n'
            out.append(mos(f'{tag}_keep_{side}_{group}_p', gp, f'flip_{side}_{group}', inp, 'vdd', P, 2, 0.15, note='PMOS passes the 1.5 V clock level' if (tag, side, group) == ('d', 'i', 'a') else ''))
            out.append(mos(f'{tag}_keep_{side}_{group}_n', gn, f'flip_{side}_{group}', inn, 'vdd', P, 2, 0.15))
            out.append(mos(f'{tag}_flip_{side}_{group}_p', gp, f'keep_{side}_{group}', inn, 'vdd', P, 2, 0.15))
            out.append(mos(f'{tag}_flip_{side}_{group}_n', gn, f'keep_{side}_{group}', inp, 'vdd', P, 2, 0.15))
    out.append('')
    out.append(f'* {tag.upper()} UNITS')
    if tag == 'd':
        out.append('* Every unit has its own pairs, so each pair carries one unit current and')
        out.append('* the weight is exactly the count of units whatever the pair linearity.')
    for j in range(16):
        group = 'a' if j < 8 else 'b'
        tail = f'{tag}_tail{j}'
        si, sq = f'{tag}_source_i{j}', f'{tag}_source_q{j}'
        out.append(mos(f'{tag}_unit{j}', tail, 'nbias', 'vss', 'vss', LVT, 2, 0.5, m=8, note='160 uA, 5 mA for both interpolators' if (j == 0 and tag == 'd') else ''))
        out.append(mos(f'{tag}_to_i{j}', si, ('even' if j == 0 else f'to_i{j}'), tail, 'vss', LVT, 2, 0.15))
        out.append(mos(f'{tag}_to_q{j}', sq, ('odd' if j == 0 else f'to_q{j}'), tail, 'vss', LVT, 2, 0.15))
        out.append(mos(f'{tag}_pair_i{j}_p', out_n, f'{tag}_i_{group}_p', si, 'vss', LVT, PAIR_W, 0.15, note='near linear over the 0.6 V input swing' if (j == 0 and tag == 'd') else ''))
        out.append(mos(f'{tag}_pair_i{j}_n', out_p, f'{tag}_i_{group}_n', si, 'vss', LVT, PAIR_W, 0.15))
        out.append(mos(f'{tag}_pair_q{j}_p', out_n, f'{tag}_q_{group}_p', sq, 'vss', LVT, PAIR_W, 0.15))
        out.append(mos(f'{tag}_pair_q{j}_n', out_p, f'{tag}_q_{group}_n', sq, 'vss', LVT, PAIR_W, 0.15))
    out.append('')
    out.append(f'* {tag.upper()} LOADS')
    out.append(f'x{tag}_load_p vdd {out_p} vss sky130_fd_pr__res_high_po_5p73 l={LOAD_L}' + (' ; 250 ohm, 0.64 V at full weight' if tag == 'd' else ''))
    out.append(f'x{tag}_load_n vdd {out_n} vss sky130_fd_pr__res_high_po_5p73 l={LOAD_L}')
    out.append(f'x{tag}_smooth_p {out_p} vss sky130_fd_pr__cap_mim_m3_1 w={CAP_W} l={CAP_W}' + (' ; 1 pF, a 250 ps pole that rounds the unit edge' if tag == 'd' else ''))
    out.append(f'x{tag}_smooth_n {out_n} vss sky130_fd_pr__cap_mim_m3_1 w={CAP_W} l={CAP_W}')
    out.append('')
    return out

LOAD_L = 3.35
PAIR_W = 1
CAP_W = 22.4
body += core('d', ('i_p', 'i_n'), ('q_p', 'q_n'), 'd_p', 'd_n')
body.append('* The edge interpolator takes Q as its first input and -I as its second,')
body.append('* so one code places e exactly 90 degrees after d.')
body += core('e', ('q_p', 'q_n'), ('i_n', 'i_p'), 'e_p', 'e_n')
body.append('.ends phase_interp')
target = sys.argv[1] if len(sys.argv) > 1 else 'analog/phase_interp.sp'
banner = '* Generated by analog/generators/phase_interp.py; edit the generator, not this file.'
open(target, 'w').write(banner + '\n' + '\n'.join(body) + '\n')
