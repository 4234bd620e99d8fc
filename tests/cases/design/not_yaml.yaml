spiral: {width: 15
  turns: [4
