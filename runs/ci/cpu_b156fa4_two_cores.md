# CPU minutes per bench and corner of the two-core CI run of b156fa4, written by runs/ci/cpu_table.py
| Bench | Corner | Runs | CPU minutes |
|---|---|---|---|
| convert | fast | 1 | 17.0 |
| convert | slow | 1 | 16.4 |
| convert | typical | 1 | 31.4 |
| convert_low_hot | typical | 1 | 3.7 |
| delay | slow | 2 | 1.2 |
| narrow | typical | 1 | 54.1 |
| offset | typical | 30 | 28.9 |
| pdcurrent | fast | 1 | 1.6 |
| pdrelease | fast | 1 | 12.2 |
| pdrelease | slow | 1 | 11.6 |
| pdrelease | typical | 1 | 12.2 |
| pdrelease_even | slow | 1 | 4.5 |
| power | typical | 1 | 6.3 |
| stress | fast | 1 | 2.0 |
| wide | typical | 1 | 54.6 |
| all | | 45 | 257.9 |
