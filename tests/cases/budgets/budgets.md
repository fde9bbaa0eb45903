# Budgets

| stage | budget on 2 cores (s) | what it runs |
|---|---|---|
| views | 120 | layout sources |
| characterisation tt | 400 | the logic cells |
| test | 900 | pytest and signoff |
| whole run | 2700 | |
