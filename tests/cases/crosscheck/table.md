| Row | Limit |
|---|---|
