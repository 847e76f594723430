detailed_route {*}$all_args
