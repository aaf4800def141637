# Open figures

Figures not yet met. CI prints this list at its end; no release is tagged while it holds a row.
A row is removed only with the measurement that meets it.

| figure | target | measured | where |
|---|---|---|---|
| CMS link energy per bit vs repeated sg13g2 buffer line, 4 mm and 6 mm Metal3 | below the buffer line | repeated line measured (docs/reports/link.md); no transmitter or receiver yet | mission |
