* an extraction that wrote nothing
