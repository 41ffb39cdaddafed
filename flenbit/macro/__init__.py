"""Register-file macro (issue 11): leaf cells, decoder, column periphery, replica timing,
control and assembly. One description (flenbit.macro.leaf.Leaf) feeds every view."""
