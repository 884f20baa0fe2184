#!/usr/bin/env python3
"""DAC testbench writer"""
import sys
from pathlib import Path

# read the select driver's devices for the oxide pairs
ROOT = Path(__file__).resolve().parents[1]
drv = (ROOT / 'build' / 'netlist' / 'select_driver.spice').read_text()

# schedule: cycle n has its controls launched at 3.7 ns + n x 5 ns
settle = [(n, 27) for n in range(4)]
single = [(4 + k, 28 + k) for k in range(25)]
double = []
for m in range(8):
    double += [(29 + 2 * m, 53 + m), (30 + 2 * m, 53 + m)]
cycles = settle + single + double
last = cycles[-1][0]
fire = set(n for n, _ in single) | set(29 + 2 * m + 1 for m in range(8))
tstop = 6 + 5 * last + 0.5

def launch(n):
    return 3.7 + 5 * n

def pwl(selected):
    # source level is the logic inverter's input: low while the line is selected
    pts = ['0 {vdd}']
    state = False
    for n in range(last + 2):
        want = n in selected
        if want != state:
            t = launch(n)
            a, b = ('{vdd}', '0') if want else ('0', '{vdd}')
            pts.append('%.2fn %s %.2fn %s' % (t, a, t + 0.1, b))
            state = want
    return 'pwl(' + ' '.join(pts) + ')'

def tile_of(step):
    return (step - 1) // 4 + 1

def quarter_of(step):
    return (step - 1) % 4

out = []
w = out.append
w('alnflash dac: residual of the calibration DAC at the hold edge')
w('')
w('* Written by scripts/dac_bench.py from the calibration pattern and the select driver\'s')
w('* netlist: edit the script and run it again (python3 scripts/dac_bench.py > benches/dac.sp).')
w('')
w('.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice')
w('')
w('* supplies')
w('vvdd vdda 0 {vdd}')
w('vvss vss 0 0')
w('')
w('* reference pins through 10 ohm')
w('vrefp refp 0 {vrefp}')
w('vrefn refn 0 {vrefn}')
w('rrefp refp t80 10')
w('rrefn refn t0 10')
w('')
w('* clock pin, 200 MHz through 50 ohm, rising edge n at 1 ns + n x 5 ns')
w('vclk clksrc 0 pulse(0 {vdd} 0.95n 0.1n 0.1n 2.4n 5n)')
w('rclk clksrc clk 50')
w('')
w('* ladder and tap mux')
for j in range(1, 21):
    w('xsegment%d t%d t%d t%d t%d t%d vss ladder_segment' % (j, 4*j-4, 4*j-3, 4*j-2, 4*j-1, 4*j))
for j in range(1, 21):
    w('xswitch%d t%d t%d t%d t%d ql0 ql1 ql2 ql3 qlb0 qlb1 qlb2 qlb3 sl%d slb%d dac vdda vss tap_switch' % (j, 4*j-3, 4*j-2, 4*j-1, 4*j, j, j))
w('xswitch0 t0 t0 t0 t0 vdda vdda vdda vdda vss vss vss vss sl0 slb0 dac vdda vss tap_switch')
w('* DAC line: 600 um of Metal3 at 0.15 fF/um')
w('cdacline dac vss 90f')
w('')
w('* input mux in calibration mode, clock tree')
w('vcalin calin 0 0')
w('xcaldrv cal calin vdda vss sg13g2_inv_1')
w('vvin vinsrc 0 0.8')
w('rvin vinsrc vin 50')
w('xmux vin dac cal hold holdb cclk bus vdda vss input_mux')
w('xclock clk hold holdb cclk lclk vdda vss clock_tree')
w('xlogicclk lclkin lclk vdda vss sg13g2_inv_1')
w('')
w('* firing comparator on tap 40 (0.8 V), enabled in every firing cycle')
w('* It stands for its group, one comparator on the bus as in calibration, so its kick on the')
w('* bus and on its own tap is present at every decision.')
w('xcomp bus t40 cclk en d db vdda vss comparator')
w('ven ensrc 0 %s' % pwl(fire))
w('xen en ensrc vdda vss sg13g2_inv_1')
w('ctapline t40 vss 3f')
w('cdline d vss 15f')
w('cenline en vss 15f')
w('')
w('* next stages')
w('* the other 44 comparator inputs on the bus at about 1.8 fF each, estimated')
w('cinputs bus vss 79f')
w('* the other 44 comparator clock inputs on cclk at about 3.5 fF each')
w('cgates cclk vss 154f')
w('')
w('* calibration pattern')
w('* Nothing is selected in the first cycle, then four settle cycles hold step 27. Steps 28 to')
w('* 52 follow one a cycle, then steps 53 to 60 two cycles a step with the comparator firing in')
w('* the second cycle only. Each select is launched 0.2 ns after the falling clock edge from an')
w('* inverter of the logic\'s output kind, and drives its line through a select driver as in')
w('* the core.')
for j in range(0, 21):
    sel = set(n for n, s in cycles if tile_of(s) == j)
    w('vsel%d selsrc%d 0 %s' % (j, j, pwl(sel)))
    w('xsel%d selin%d selsrc%d vdda vss sg13g2_inv_1' % (j, j, j))
    w('xsdrv%d selin%d sl%d slb%d vdda vss select_driver' % (j, j, j, j))
    w('csline%d sl%d vss 15f' % (j, j))
    w('csbline%d slb%d vss 15f' % (j, j))
for q in range(4):
    sel = set(n for n, s in cycles if quarter_of(s) == q)
    w('vqs%d qsrc%d 0 %s' % (q, q, pwl(sel)))
    w('xqs%d qin%d qsrc%d vdda vss sg13g2_inv_1' % (q, q, q))
    w('xqdrv%d qin%d ql%d qlb%d vdda vss select_driver mult=16' % (q, q, q, q))
    w('cqline%d ql%d vss 90f' % (q, q))
    w('cqbline%d qlb%d vss 90f' % (q, q))
w('')

# oxide pairs
ports = ['in', 'line', 'lineb', 'vdd', 'vss']
devices = []
for line in drv.splitlines():
    f = line.split()
    if f and f[0].upper().startswith('XM'):
        d, g, s, b, model = f[1:6]
        devices.append((f[0], d, g, s, model))
boosted = {'line', 'kick'}
tiles_used = sorted(set(tile_of(s) for _, s in cycles))
drivers = [('xqdrv%d' % q, 'qin%d' % q, 'ql%d' % q, 'qlb%d' % q) for q in range(4)]
drivers += [('xsdrv%d' % j, 'selin%d' % j, 'sl%d' % j, 'slb%d' % j) for j in tiles_used]
def node(inst, pins, name):
    m = {'in': pins[0], 'line': pins[1], 'lineb': pins[2], 'vdd': 'vdda', 'vss': 'vss'}
    return m.get(name, inst + '.' + name)
pairs = []
for inst, *pins in drivers:
    for dname, d, g, s, model in devices:
        if boosted & {d, g, s}:
            for t in (d, s):
                if not boosted & {g, t}:
                    continue
                a, b = node(inst, pins, g), node(inst, pins, t)
                if a != b and (a, b) not in pairs:
                    pairs.append((a, b))
# tap-gate NMOS on the quarter lines and the selected tile lines
for q in range(4):
    for j in range(1, 21):
        pairs.append(('ql%d' % q, 't%d' % (4*j-3+q)))
        pairs.append(('ql%d' % q, 'xswitch%d.tile' % j))
for j in tiles_used:
    pairs.append(('sl%d' % j, 'xswitch%d.tile' % j))
    pairs.append(('sl%d' % j, 'dac'))

def v(n):
    return '0' if n == 'vss' else 'v(%s)' % n

def read_bus():
    """Bus, selected tap and firing tap at the read before the hold edge"""
    w('  meas tran open when v(holdb)=$&opening fall=1 td=$&launch')
    w('  let read = open - 100e-12')
    w('  meas tran busread find v(bus) at=$&read')
    w('  meas tran tapread find v(t$step) at=$&read')
    w('  meas tran ownread find v(t40) at=$&read')
    w('  let tapstatic = v(t$step)[0]')
    w('  let error = abs(busread - tapread) * 1000')

savenodes = sorted(set(n for p in pairs for n in p if n != 'vss'))
w('.control')
w('set num_threads=1')
w('save v(bus) v(dac) v(hold) v(holdb) v(vdda) v(qin0) v(qin1) v(qin2) v(qin3)')
w('save ' + ' '.join('v(t%d)' % k for k in range(81)))
chunk = []
for n in savenodes:
    if n.startswith('t') and n[1:].isdigit():
        continue
    if n in ('vdda', 'dac'):
        continue
    chunk.append('v(%s)' % n)
    if len(chunk) == 10:
        w('save ' + ' '.join(chunk)); chunk = []
if chunk:
    w('save ' + ' '.join(chunk))
w('')
w('echo "dac: transient of %d cycles"' % (last + 1))
w('tran 10p %.1fn' % tstop)
w('let supply = v(vdda)[0]')
w('let opening = supply * 0.9')
w('let boosted = supply + 0.3')
w('let halfway = supply * 0.5')
w('let owntap = v(t40)[0]')
w('')
w('* read the bus at every firing')
w('* The channel of the sampling switch couples the first part of the holdb edge onto the bus,')
w('* so the bus is read 100 ps before the edge starts. No select line draws DC current, so the')
w('* taps at time zero are their static values.')
w('let residual_mv = 0')
w('let residual_own_tap_mv = 0')
w('let residual_static_mv = 0')
w('let line_high_min_v = 10')
w('let line_high_max_v = 0')
w('let line_rise_ns = 0')
w('foreach step %s' % ' '.join(str(s) for _, s in single))
w('  let quarter = $step - 1 - 4 * floor(($step - 1) / 4)')
w('  let tile = floor(($step - 1) / 4) + 1')
w('  let launch = 23.7e-9 + 5e-9 * ($step - 28)')
read_bus()
w('  let residual_mv = residual_mv + (error - residual_mv) * (error gt residual_mv)')
w('  let own = abs((busread - ownread) - (tapstatic - owntap)) * 1000')
w('  let residual_own_tap_mv = residual_own_tap_mv + (own - residual_own_tap_mv) * (own gt residual_own_tap_mv)')
w('  let static = abs(busread - tapstatic) * 1000')
w('  let residual_static_mv = residual_static_mv + (static - residual_static_mv) * (static gt residual_static_mv)')
w('  echo "dac: step $step, bus less tap $&error mV, less own tap $&own mV, less static tap $&static mV"')
w('')
w('  * selected lines, their level at the read and the quarter line\'s rise')
w('  meas tran level find v(ql$&quarter) at=$&read')
w('  let high = level - supply')
w('  let line_high_min_v = line_high_min_v + (high - line_high_min_v) * (high lt line_high_min_v)')
w('  let line_high_max_v = line_high_max_v + (high - line_high_max_v) * (high gt line_high_max_v)')
w('  meas tran level find v(sl$&tile) at=$&read')
w('  let high = level - supply')
w('  let line_high_min_v = line_high_min_v + (high - line_high_min_v) * (high lt line_high_min_v)')
w('  let line_high_max_v = line_high_max_v + (high - line_high_max_v) * (high gt line_high_max_v)')
w('  meas tran edge when v(qin$&quarter)=$&halfway rise=1 td=$&launch')
w('  meas tran lifted when v(ql$&quarter)=$&boosted rise=1 td=$&launch')
w('  let rise = (lifted - edge) * 1e9')
w('  let line_rise_ns = line_rise_ns + (rise - line_rise_ns) * (rise gt line_rise_ns)')
w('end')
w('')
w('* two cycles a step, read at the firing cycle only')
w('let residual_two_cycles_mv = 0')
w('foreach step %s' % ' '.join(str(53 + m) for m in range(8)))
w('  let launch = %.1fe-9 + 10e-9 * ($step - 53)' % launch(30))
read_bus()
w('  let own = abs((busread - ownread) - (tapstatic - owntap)) * 1000')
w('  let worst = error + (own - error) * (own gt error)')
w('  let residual_two_cycles_mv = residual_two_cycles_mv + (worst - residual_two_cycles_mv) * (worst gt residual_two_cycles_mv)')
w('  echo "dac: step $step over two cycles, bus less tap $&error mV, less own tap $&own mV"')
w('end')
w('')
w('* gate oxide of every device on a boosted node, over the whole transient')
w('* The quarter lines pass over taps 1 to 4 in tile 1, the lowest taps that a boosted gate')
w('* can see in calibration.')
w('let select_oxide_max_v = 0')
for a, b in pairs:
    w('let stress = vecmax(abs(%s - %s))' % (v(a), v(b)))
    w('if stress > select_oxide_max_v')
    w('  let select_oxide_max_v = stress')
    w('  echo "dac: oxide %s to %s $&stress V"' % (a, b))
    w('end')
w('')
w('print residual_mv residual_own_tap_mv residual_static_mv residual_two_cycles_mv')
w('print line_high_min_v line_high_max_v line_rise_ns select_oxide_max_v')
w('.endc')
w('')
w('.end')
sys.stdout.write('\n'.join(out) + '\n')
print(f'dac_bench: {len(cycles)} cycles, {len(pairs)} oxide pairs', file=sys.stderr)
