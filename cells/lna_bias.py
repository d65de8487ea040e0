import sys

MOS_EXTRA = ('ad="\'int((nf+1)/2) * W/nf * 0.29\'" pd="\'2*int((nf+1)/2) * (W/nf + 0.29)\'" '
             'as="\'int((nf+2)/2) * W/nf * 0.29\'" ps="\'2*int((nf+2)/2) * (W/nf + 0.29)\'" '
             'nrd="\'0.29 / W\'" nrs="\'0.29 / W\'" sa=0 sb=0 sd=0')

lines = ['v {xschem version=3.4.5 file_version=1.2}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}']
label_count = [0]


def label(x, y, net, flip=False):
    label_count[0] += 1
    rot = '0 1' if flip else '0 0'
    lines.append(f'C {{devices/lab_pin.sym}} {x} {y} {rot} {{name=l{label_count[0]} lab={net}}}')


def text(x, y, s):
    lines.append(f'T {{{s}}} {x} {y} 0 0 0.2 0.2 {{}}')


def mos(kind, name, x, y, w, l, nf, d, g, s, b, reason):
    lines.append(f'C {{sky130_fd_pr/{kind}_01v8.sym}} {x} {y} 0 0 {{name={name} L={l} W={w} nf={nf} '
                 f'mult=1 model={kind}_01v8 spiceprefix=X {MOS_EXTRA}}}')
    if kind == 'nfet':
        label(x + 20, y - 30, d, True)
        label(x + 20, y + 30, s, True)
    else:
        label(x + 20, y - 30, s, True)
        label(x + 20, y + 30, d, True)
    label(x - 20, y, g)
    label(x + 20, y, b, True)
    text(x + 90, y - 20, reason)


def res(name, x, y, p, m, b, reason):
    lines.append(f'C {{sky130_fd_pr/res_high_po.sym}} {x} {y} 0 0 {{name={name} W=1.41 L=5 '
                 f'model=res_high_po spiceprefix=X mult=1}}')
    label(x, y - 30, p, True)
    label(x, y + 30, m, True)
    label(x - 20, y, b)
    text(x + 70, y - 20, reason)


text(100, -760, 'Typed out by lna_bias.py beside this file. Change the script, then run make schematics.')

# PORTS
for i, port in enumerate(['vbn', 'vbsk', 'vdd', 'vss']):
    lines.append(f'C {{devices/iopin.sym}} 100 {-600 + 40 * i} 0 0 {{name=p{i + 1} lab={port}}}')

wb, lb, nfb = 10, 3, 2  # MB1 and each MB2 unit
wp, lp, nfp = 80, 2, 16  # PMOS mirror unit
dx = 450

# PMOS MIRROR
text(850, -700, 'PMOS MIRROR')
mos('pfet', 'MP2', 400 + 2 * dx, -600, wp, lp, nfp, 'vgp', 'vgp', 'vdd', 'vdd', f'W/L {wp / lp:g}: Vdsat fits ff_hot, {wp * lp:g} um2: match')
mos('pfet', 'MP1', 400 + dx, -600, wp, lp, nfp, 'vgn', 'vgp', 'vdd', 'vdd', 'unit copy: 1x into MB1')
for i, tag in enumerate('ABC'):
    mos('pfet', f'MPR{tag}', 400 + (3 + i) * dx, -600, wp, lp, nfp, 'vbn', 'vgp', 'vdd', 'vdd',
        '3 units: 3x into MR')
mos('pfet', 'MPK', 400 + 6 * dx, -600, wp, lp, nfp, 'vbsk', 'vgp', 'vdd', 'vdd', 'unit copy: 1x into MKR')

# CORE
text(400, -400, 'CONSTANT-GM CORE')
mos('nfet', 'MB1', 400 + dx, -300, wb, lb, nfb, 'vgn', 'vgn', 'vss', 'vss',
    f'L {lb:g} um, {wb * lb:g} um2: Vt match, W/L sets 50 uA')
for i, tag in enumerate('ABCD'):
    mos('nfet', f'MB2{tag}', 400 + (2 + i) * dx, -300, wb, lb, nfb, 'vgp', 'vgn', 'ns', 'vss',
        '4x MB1: K = 4 sets gm = 1/RS')
res('RS1', 400 + 6 * dx, -300, 'ns', 'nr', 'vss', 'resistor unit: RS tracks RQ')
res('RS2', 400 + 6 * dx, -150, 'nr', 'vss', 'vss', '2 units: RS 2.86 kohm, 143 mV')

# OUTPUT LEGS
text(400, -100, 'OUTPUT LEGS')
mos('nfet', 'MR', 400 + dx, 0, 20, 0.15, 4, 'vbn', 'vbn', 'vss', 'vss', '1/12 slice of M1: M1 runs at 12x')
mos('nfet', 'MKR', 400 + 2 * dx, 0, 1, 1, 1, 'vbsk', 'vbsk', 'vss', 'vss', '1/20 of MSK: MSK runs at 20x')

# START-UP
text(400, 100, 'START-UP')
mos('pfet', 'MSP', 400 + 3 * dx, 200, 0.42, 10, 1, 'su', 'vss', 'vdd', 'vdd',
    'L 10 um: weak pull-up, 0.8 to 1.6 uA')
mos('nfet', 'MSD', 400 + 4 * dx, 200, 1, 1, 1, 'su', 'vgn', 'vss', 'vss',
    'W/L 1: pulls su low once vgn is up')
mos('nfet', 'MSU', 400 + 5 * dx, 200, 0.42, 1, 1, 'vgp', 'su', 'vss', 'vss',
    'small: kicks vgp low while su is high')

sys.stdout.write('\n'.join(lines) + '\n')
