from .params import Params, from_dict, load
