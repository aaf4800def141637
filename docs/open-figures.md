# Open figures

Figures not yet met. CI prints this list at its end; no release is tagged while it holds a row.
A row is removed only with the measurement that meets it.

| figure | target | measured | where |
|---|---|---|---|
| CMS link energy per bit vs repeated sg13g2 buffer line, 4 mm and 6 mm Metal3 | below the buffer line | repeated line and the weak driver alone measured (docs/reports/link.md): the weak driver loses bits at 1 Gb/s at both lengths and every corner; the strong driver comes with issue 8 | mission |
