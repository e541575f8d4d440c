| row | corner | figure |
|---|---|---|
| tuning_range | ss |
