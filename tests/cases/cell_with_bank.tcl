wake::mim_array -w 5 -l 5 -rows 2 -columns 2 -top top -bottom bottom -shield bottom
