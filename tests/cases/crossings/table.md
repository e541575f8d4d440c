| row | corner | figure | limit | result |
|---|---|---|---|---|
| tuning_range | ss | 21.3 % | min 20 % | pass |
| band_overlap | ss | 3.1 % | min 5 % | FAIL |
