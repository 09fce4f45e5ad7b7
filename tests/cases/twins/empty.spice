* twins case: a title line and nothing else
