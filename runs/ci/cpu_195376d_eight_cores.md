# CPU minutes per bench and corner of the eight-core CI run of 195376d, written by runs/ci/cpu_table.py
| Bench | Corner | Runs | CPU minutes |
|---|---|---|---|
| convert | fast | 1 | 16.6 |
| convert | slow | 1 | 16.0 |
| convert | typical | 1 | 29.9 |
| convert_low_hot | typical | 1 | 5.3 |
| delay | slow | 2 | 1.6 |
| narrow | typical | 1 | 55.0 |
| offset | typical | 30 | 33.9 |
| pdcurrent | fast | 1 | 1.7 |
| pdrelease | fast | 1 | 14.2 |
| pdrelease | slow | 1 | 13.4 |
| pdrelease | typical | 1 | 13.6 |
| pdrelease_even | slow | 1 | 6.1 |
| power | typical | 1 | 7.0 |
| stress | fast | 1 | 2.8 |
| wide | typical | 1 | 53.8 |
| all | | 45 | 270.7 |
