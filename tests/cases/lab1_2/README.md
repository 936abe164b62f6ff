Damaged and just-past copies of `labs/01_stkinv/ref/sky130_ar_sc_hd__stkinv_2.mag`, in the format of
`tests/cases/lab1/` (a few Magic commands in internal units, 5 nm; `# breaks:`, `# lose:`, `# keep:`).
Each names its cell on a `# cell:` line (tests/11-lab1-damaged.test reads it).
