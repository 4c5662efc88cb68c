# Top-plate offset of comparators 2, 1 and 0 from a raw file of probe.sp.
# Usage: python3 offsets.py probe.raw CONVERSIONS  (run in the folder that holds release.txt)
# For each conversion and comparator, 0.1 ns before its release, prints tref - tsig against
# 0.617 times (input - signal bottom plate); 0.617 is the attenuation read from the same runs.
import sys
import numpy as np


def read(path):
    """ngspice binary raw file: one dict of vectors."""
    f = open(path, 'rb')
    names, nv = [], 0
    while True:
        line = f.readline().decode('latin-1')
        if line.startswith('No. Variables:'):
            nv = int(line.split(':')[1])
        if line.startswith('Variables:'):
            for _ in range(nv):
                names.append(f.readline().decode('latin-1').split()[1])
        if line.startswith('Binary:'):
            data = np.frombuffer(f.read(), dtype=np.float64)
            data = data[:len(data) // nv * nv].reshape(-1, nv)
            return {names[i]: data[:, i] for i in range(nv)}


d = read(sys.argv[1]); t=d['time']
f=lambda k,tt: np.interp(tt,t,d[k])
rels={}
for line in open('release.txt'):
    p=line.split()
    if len(p)==9: rels[(int(p[0]),int(p[3]))]=float(p[5])
for conv in range(int(sys.argv[2])):
  s=(7+conv)*25e-9+6.4e-9
  for k in (2,1,0):
    tr=s-6.4e-9+rels[(conv,k)]*1e-9-0.1e-9
    ain=f('v(input_source)',s)
    b=f('v(xadc.xcore.bsig%d)'%k,tr); ts=f('v(xadc.xcore.tsig%d)'%k,tr); tf=f('v(xadc.xcore.tref%d)'%k,tr)
    print(conv,k,'ain %.5f bsig %.5f  tref-tsig %.3f mV  ain-bsig %.3f mV offset(top, alpha .617) %.3f'%(ain,b,(tf-ts)*1e3,(ain-b)*1e3,(tf-ts)*1e3-0.617*(ain-b)*1e3))
