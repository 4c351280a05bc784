import re
from pathlib import Path

SCHEMATICS = Path(__file__).resolve().parent
VERSION = 'v {xschem version=3.4.5 file_version=1.2}'

# set by the generator before drawing: the first-line comment and the note shown on the sheet
HEADER = ''
NOTE = ''


def parameters(symbol):
    text = (SCHEMATICS / symbol).read_text()
    found = re.search(r'^format="@name @pinlist @symname(.*)"', text, re.M)
    return re.findall(r'(\w+)=@', found[1])


def pins(symbol):
    text = (SCHEMATICS / symbol).read_text()
    found = []
    for match in re.finditer(r'^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+) dir=(\w+)', text, re.M):
        x1, y1, x2, y2 = map(float, match.group(1, 2, 3, 4))
        found.append((match[5], (x1 + x2) / 2, (y1 + y2) / 2))
    return found


def number(value):
    if isinstance(value, float):
        return f'{value:.4f}'.rstrip('0').rstrip('.')
    return str(value)


def write_schematic(cell, ports, instances):
    lines = [VERSION, HEADER, 'G {}', 'K {}', 'V {}', 'S {}', 'E {}', NOTE]
    for index, (name, direction) in enumerate(ports):
        symbol = {'in': 'ipin.sym', 'out': 'opin.sym', 'inout': 'iopin.sym'}[direction]
        lines.append(f'C {{{symbol}}} -400 {index * 30 - 400} 0 0 {{name=p{index + 1} lab={name}}}')
    labels = 0
    for index, (name, symbol, size, connections) in enumerate(instances):
        x, y = (index % 6) * 300, (index // 6) * 250
        values = ' '.join(f'{key}={number(size[key])}' for key in parameters(symbol))
        lines.append(f'C {{{symbol}}} {x} {y} 0 0 {{name={name} {values}}}')
        for pin, pin_x, pin_y in pins(symbol):
            labels += 1
            flip = 1 if pin_x >= 0 else 0
            lines.append(f'C {{lab_pin.sym}} {x + pin_x:g} {y + pin_y:g} 0 {flip} '
                         f'{{name=l{labels} lab={connections[pin]}}}')
    (SCHEMATICS / f'{cell}.sch').write_text('\n'.join(lines) + '\n')


def write_symbol(cell, ports):
    left = [port for port in ports if port[1] == 'in' or port[0] in ('VDD', 'VSS')]
    right = [port for port in ports if port not in left]
    height = 20 * max(len(left), len(right)) + 20
    lines = [VERSION, HEADER, 'G {}',
             'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"}',
             'V {}', 'S {}', 'E {}',
             'L 4 -60 -20 60 -20 {}', f'L 4 -60 {height - 20} 60 {height - 20} {{}}',
             f'L 4 -60 -20 -60 {height - 20} {{}}', f'L 4 60 -20 60 {height - 20} {{}}']
    place = {}
    for index, port in enumerate(left):
        place[port[0]] = (-80, 20 * index, 0)
    for index, port in enumerate(right):
        place[port[0]] = (80, 20 * index, 1)
    boxes, texts = [], []
    for name, direction in ports:
        x, y, side = place[name]
        lines.append(f'L 4 {x} {y} {-60 if side == 0 else 60} {y} {{}}')
        boxes.append(f'B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={name} dir={direction}}}')
        texts.append(f'T {{{name}}} {-55 if side == 0 else 55} {y - 6} 0 {side} 0.15 0.15 {{}}')
    lines += boxes + texts
    lines.append('T {@name} 0 -35 0 0 0.2 0.2 {}')
    lines.append(f'T {{@symname}} -40 {height - 15} 0 0 0.2 0.2 {{}}')
    (SCHEMATICS / f'{cell}.sym').write_text('\n'.join(lines) + '\n')


def cell(name, ports, instances):
    write_symbol(name, ports)
    write_schematic(name, ports, instances)


def instance(name, symbol, size, **connections):
    return (name, symbol, size, connections)


def nmos(name, size, drain, gate, source, bulk='VSS'):
    return instance(name, 'mos_n.sym', size, D=drain, G=gate, S=source, B=bulk)


def pmos(name, size, drain, gate, source, bulk='VDD'):
    return instance(name, 'mos_p.sym', size, D=drain, G=gate, S=source, B=bulk)


def pair(name, symbol, size, drain_a, drain_b, gate_a, gate_b, source, bulk):
    halves = {'wa': size['w'], 'wb': size['w'], 'l': size['l'], 'nf': size['nf']}
    return instance(name, symbol, halves, DA=drain_a, DB=drain_b, GA=gate_a, GB=gate_b, S=source, B=bulk)


def block(name, symbol, **connections):
    return (name, symbol, {}, connections)


def inout(*names):
    return [(name, 'inout') for name in names]


def inputs(*names):
    return [(name, 'in') for name in names]


def outputs(*names):
    return [(name, 'out') for name in names]
