# CPU minutes per bench and corner of the two-core CI run of 920539d, written by runs/ci/cpu_table.py
| Bench | Corner | Runs | CPU minutes |
|---|---|---|---|
| convert | fast | 1 | 14.7 |
| convert | slow | 1 | 15.1 |
| convert | typical | 1 | 27.7 |
| convert_low_hot | typical | 1 | 5.6 |
| delay | slow | 2 | 2.0 |
| narrow | typical | 1 | 69.0 |
| offset | typical | 30 | 42.9 |
| pdcurrent | fast | 1 | 2.3 |
| pdrelease | fast | 1 | 16.1 |
| pdrelease | slow | 1 | 14.2 |
| pdrelease | typical | 1 | 15.4 |
| power | typical | 1 | 7.6 |
| stress | fast | 1 | 3.3 |
| wide | typical | 1 | 66.5 |
| all | | 44 | 302.2 |
